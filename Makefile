# ==============================================================================
# Makefile : builds and checks of the Lysca stage
# ==============================================================================

PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

BUILD     := build
KIT_HD    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SYNTH_LIB := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
DONT_USE  := -dont_use *lpflow* -dont_use *probe*

SEQUENCER_RTL := rtl/lysca_sequencer.sv
SEQUENCER_PORTS := CLK=clk RST_N=rst_n SPHI1=phi1 SPHI1E=phi1e SPHI2=phi2 SPHI2E=phi2e \
                   SPRESET=preset SRAMP=ramp SFINE=fine SCLSA=clsa SLATCH=latch

.PHONY: all build stage cosim synth layout extract model logic flow crossed test

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: stage

build: cosim synth layout extract model

# ------------------------------------------------------------------------------
# Stage at the typical corner
# ------------------------------------------------------------------------------

# the stage bench simulates the sequencer through d_cosim and the drawn core
# from its extraction
stage: cosim extract
	signoff sim signoff/lysca.toml stage --corner tt

# ------------------------------------------------------------------------------
# Sequencer for d_cosim (Verilator through ngspice's vlnggen)
# ------------------------------------------------------------------------------
# vlnggen names its library after the first .v source, so with .sv sources it
# writes a bare ".so", which is renamed here.

cosim: $(BUILD)/cosim/lysca_sequencer.so

$(BUILD)/cosim/lysca_sequencer.so: $(SEQUENCER_RTL) rtl/lysca_sequencer_cosim.sv
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen $(abspath $^) > vlnggen.log 2>&1 \
	    || { tail -20 vlnggen.log; exit 1; }
	test -f $(BUILD)/cosim/.so || { tail -20 $(BUILD)/cosim/vlnggen.log; exit 1; }
	mv $(BUILD)/cosim/.so $@

# ------------------------------------------------------------------------------
# Real-number model of the stage (Verilator)
# ------------------------------------------------------------------------------

MODEL_SV := model/lysca_stage_model.sv model/lysca_model_tb.sv

model: $(BUILD)/model/lysca_model

$(BUILD)/model/lysca_model: $(MODEL_SV)
	rm -rf $(BUILD)/model
	mkdir -p $(BUILD)/model
	verilator --binary -Wno-fatal -Wno-BLKSEQ --top-module lysca_model_tb \
	    --Mdir $(BUILD)/model/obj -o ../lysca_model $(MODEL_SV) > $(BUILD)/model/verilator.log 2>&1 \
	    || { tail -20 $(BUILD)/model/verilator.log; exit 1; }

# ------------------------------------------------------------------------------
# Sequencer on sky130_fd_sc_hd (Yosys), and as kit cells for SPICE
# ------------------------------------------------------------------------------

synth: $(BUILD)/synth/lysca_sequencer.v $(BUILD)/synth/lysca_sequencer_cells.spice

$(BUILD)/synth/lysca_sequencer.v $(BUILD)/synth/lysca_sequencer.json &: $(SEQUENCER_RTL)
	mkdir -p $(BUILD)/synth
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth/yosys.log -p " \
	    read_slang $(SEQUENCER_RTL) --top lysca_sequencer; \
	    synth -top lysca_sequencer -flatten; \
	    dfflibmap -liberty $(SYNTH_LIB) $(DONT_USE); \
	    abc -liberty $(SYNTH_LIB) $(DONT_USE); \
	    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	    opt_clean -purge; \
	    stat -liberty $(SYNTH_LIB); \
	    write_verilog -noattr $(BUILD)/synth/lysca_sequencer.v; \
	    write_json $(BUILD)/synth/lysca_sequencer.json"

$(BUILD)/synth/lysca_sequencer_cells.spice: $(BUILD)/synth/lysca_sequencer.json scripts/spice_cells.py
	python3 scripts/spice_cells.py $< --top lysca_sequencer \
	    --kit $(KIT_HD)/spice/sky130_fd_sc_hd.spice --name lysca_sequencer_cells \
	    --supplies DVDD DVSS $(addprefix --port ,$(SEQUENCER_PORTS)) --output $@

# ------------------------------------------------------------------------------
# Drawn MDAC core and its leaves (Magic, from the PDK's device generators)
# ------------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_TCL := $(wildcard layout/*.tcl)
LEAVES     := lysca_cls lysca_sampler lysca_opamp lysca_ramp_p lysca_ramp_n lysca_zcd
LAYOUT_GDS := $(addprefix $(BUILD)/layout/,$(addsuffix .gds,$(LEAVES) lysca_mdac))

layout: $(LAYOUT_GDS)

# Magic writes the core once, and each leaf is cut from it (see lysca_mdac.tcl)
$(LAYOUT_GDS) &: $(LAYOUT_TCL) scripts/split_layout.py
	mkdir -p $(BUILD)/layout
	rm -f $(LAYOUT_GDS)
	LAYOUT_DIR=$(BUILD)/layout magic -dnull -noconsole -rcfile $(MAGICRC) \
	    layout/lysca_mdac.tcl > $(BUILD)/layout/magic.log 2>&1 \
	    || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	klayout -b -r scripts/split_layout.py -rd gds=$(BUILD)/layout/lysca_mdac.gds \
	    -rd cells="$(LEAVES)" >> $(BUILD)/layout/magic.log 2>&1 \
	    || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	for gds in $(LAYOUT_GDS); do test -f $$gds || { tail -20 $(BUILD)/layout/magic.log; exit 1; }; done

# ------------------------------------------------------------------------------
# Extracted core and leaves for the stage benches
# ------------------------------------------------------------------------------
# signoff extract writes Magic's flat netlist of each drawn cell, one instance a
# finger. The stage benches simulate it with parallel fingers as one instance,
# which halves their CPU time and changes no net.

DRAWN     := $(basename $(notdir $(LAYOUT_GDS)))
EXTRACTED := $(addprefix $(BUILD)/extracted/,$(addsuffix .merged.spice,$(DRAWN)))

extract: $(EXTRACTED)

$(EXTRACTED) &: $(LAYOUT_GDS) $(wildcard spice/*.spice) scripts/merge_fingers.py
	signoff extract layout/extract.toml $(DRAWN)
	for cell in $(DRAWN); do \
	    python3 scripts/merge_fingers.py $(BUILD)/extracted/$$cell.spice \
	        --output $(BUILD)/extracted/$$cell.merged.spice || exit 1; \
	done

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

logic: synth
	python3 scripts/run_logic.py --check

flow:
	python3 flow/run_flow.py

# ------------------------------------------------------------------------------
# Block benches at the crossed corners (not part of CI)
# ------------------------------------------------------------------------------
# The block benches run at every crossing, then the stage bench at the three
# crossings where a block misses a budget. The tables are written even when a
# row misses, and make then fails.

crossed: build
	@status=0; signoff run corners/crossed.toml -j 2 || status=$$?; \
	signoff run corners/crossed_stage.toml -j 3 || status=$$?; \
	{ echo "<!-- Generated by make crossed (signoff run corners/crossed.toml and corners/crossed_stage.toml) on commit $$(git rev-parse --short HEAD). Do not edit. -->"; \
	  echo; echo "The drawn leaves and the whole core are simulated from their extraction; the"; \
	  echo "Status column is signoff's own, which says 'on the schematic' for every row of"; \
	  echo "a configuration of kind models."; \
	  echo; echo "## Block benches"; echo; cat $(BUILD)/signoff/crossed/spec/table.md; \
	  echo; echo "## Whole stage, extracted core, at the crossings where a block misses"; echo; \
	  cat $(BUILD)/signoff/crossed_stage/spec/table.md; } > doc/crossed_corners.md; \
	exit $$status

# ------------------------------------------------------------------------------
# What CI runs: unit tests, then every sign-off configuration whole
# ------------------------------------------------------------------------------

test: build
	python3 -m pytest -q tests
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	    /usr/bin/time -q -f "%e %U %S" -o $(BUILD)/signoff-time.txt signoff run $$config || status=1; \
	    awk -v config=$$config '{ printf "%s: %.1f wall minutes, %.1f CPU minutes\n", \
	        config, $$1 / 60, ($$2 + $$3) / 60 }' $(BUILD)/signoff-time.txt; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status
