# ==============================================================================
# split_layout.py : one GDS for each drawn cell of the core
# ==============================================================================
# klayout -b -r scripts/split_layout.py -rd gds=build/layout/lysca_mdac.gds \
#         -rd cells="lysca_cls lysca_sampler"

import os
import sys

import pya

source = pya.Layout()
source.read(gds)
out_dir = os.path.dirname(gds)

for name in cells.split():
    cell = source.cell(name)
    if cell is None:
        print(f"error: {gds} has no cell {name}", file=sys.stderr)
        sys.exit(1)
    target = pya.Layout()
    target.dbu = source.dbu
    target.create_cell(name).copy_tree(cell)
    target.write(os.path.join(out_dir, f"{name}.gds"))
    print(f"wrote {out_dir}/{name}.gds")
