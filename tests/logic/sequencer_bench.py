# ==============================================================================
# sequencer_bench.py : cocotb bench of the phase sequencer
# ==============================================================================

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

HALF_TICK_FS = 1_562_500
HALF_TICKS = 32

# rise and fall of each output, in half ticks after tick 0
SCHEDULE = {
    "phi1":   (0, 13),
    "phi1e":  (0, 12),
    "latch":  (12, 30),
    "phi2":   (14, 31),
    "phi2e":  (14, 30),
    "preset": (14, 16),
    "ramp":   (16, 20),
    "fine":   (20, 31),
    "clsa":   (21, 31),
}


def expected(name, half_tick):
    rise, fall = SCHEDULE[name]
    return int(rise <= half_tick % HALF_TICKS < fall)


def level(signal):
    text = str(signal.value)
    return int(text) if text in ("0", "1") else text


# ------------------------------------------------------------------------------
# Stimulus and monitors
# ------------------------------------------------------------------------------

async def clock(dut):
    dut.clk.value = 0
    while True:
        await Timer(HALF_TICK_FS, unit="fs")
        dut.clk.value = 1
        await Timer(HALF_TICK_FS, unit="fs")
        dut.clk.value = 0


async def record(signal, changes):
    while True:
        await signal.value_change
        changes.append((get_sim_time("fs"), level(signal)))


async def start(dut):
    """Clock running, reset held for three ticks and released midway between edges."""
    dut.rst_n.value = 0
    cocotb.start_soon(clock(dut))
    for _ in range(3):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    await Timer(HALF_TICK_FS // 2, unit="fs")
    dut.rst_n.value = 1


async def follow(dut, conversions, errors, label):
    """Check every output after every clock edge from the next rising edge (tick 0) on.
    Return the time of tick 0."""
    tick0 = None
    for half_tick in range(conversions * HALF_TICKS):
        await (RisingEdge(dut.clk) if half_tick % 2 == 0 else FallingEdge(dut.clk))
        await ReadOnly()
        if tick0 is None:
            tick0 = get_sim_time("fs")
        for name in SCHEDULE:
            seen, want = level(getattr(dut, name)), expected(name, half_tick)
            if seen != want:
                errors.append(f"{label}: {name} is {seen} at tick {half_tick % HALF_TICKS / 2:g}"
                              f" of conversion {half_tick // HALF_TICKS}, expected {want}")
    return tick0


async def hold_reset(dut, edges, errors, label):
    """Assert reset between edges and check that every output is low at once and on every edge after."""
    dut.rst_n.value = 0
    await ReadOnly()
    for count in range(edges + 1):
        for name in SCHEDULE:
            if level(getattr(dut, name)) != 0:
                errors.append(f"{label}: {name} is {level(getattr(dut, name))} in reset, edge {count}")
        if count < edges:
            await dut.clk.value_change
            await ReadOnly()


def report(dut, errors):
    for line in errors[:20]:
        dut._log.error(line)
    assert not errors, f"{len(errors)} mismatches"


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

@cocotb.test()
async def schedule(dut):
    """Every output at its tick and half tick over four conversions, with no extra edge."""
    errors = []
    await start(dut)
    changes = {name: [] for name in SCHEDULE}
    for name in SCHEDULE:
        cocotb.start_soon(record(getattr(dut, name), changes[name]))
    conversions = 4
    tick0 = await follow(dut, conversions, errors, "schedule")

    for name, (rise, fall) in SCHEDULE.items():
        want = []
        for conversion in range(conversions):
            base = tick0 + conversion * HALF_TICKS * HALF_TICK_FS
            want += [(base + rise * HALF_TICK_FS, 1), (base + fall * HALF_TICK_FS, 0)]
        # The last falls may lie past the checked window.
        seen = [change for change in changes[name] if change[0] <= want[-1][0]]
        if seen != want:
            errors.append(f"schedule: {name} changed at {seen[:4]}..., expected {want[:4]}...")
    report(dut, errors)


@cocotb.test()
async def reset_mid_conversion(dut):
    """Reset asserted at tick 11.25, held for five edges, then a clean restart at tick 0."""
    errors = []
    await start(dut)
    await follow(dut, 1, errors, "before reset")
    for _ in range(12):
        await RisingEdge(dut.clk)
    await Timer(HALF_TICK_FS // 2, unit="fs")
    await hold_reset(dut, 5, errors, "reset at tick 11.25")
    await Timer(HALF_TICK_FS // 2, unit="fs")
    dut.rst_n.value = 1
    await follow(dut, 2, errors, "after reset")
    report(dut, errors)


@cocotb.test()
async def reset_at_every_half_tick(dut):
    """Reset asserted a quarter tick after each edge of a conversion, each followed by a clean conversion."""
    errors = []
    await start(dut)
    for half_tick in range(HALF_TICKS):
        for count in range(half_tick + 1):
            await (RisingEdge(dut.clk) if count % 2 == 0 else FallingEdge(dut.clk))
        await Timer(HALF_TICK_FS // 2, unit="fs")
        await hold_reset(dut, 3, errors, f"reset after half tick {half_tick}")
        await Timer(HALF_TICK_FS // 4, unit="fs")
        dut.rst_n.value = 1
        await follow(dut, 1, errors, f"restart after half tick {half_tick}")
    report(dut, errors)
