# Writes the kit's own PCells that lna_core reads into Magic, one GDS each:
# npn13G2 at each emitter count, and the bent rppd of the R_B unit.
# Run as: klayout -zz -r layout/pcells.py -rd out=build/layout -rd nx="1 5" -rd rb="0.5 10 8"
import os
import sys

import pya

tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.append(tech)
sys.path.append(os.path.join(tech, "pycell4klayout-api", "source", "python"))

import sg13g2_pycell_lib  # noqa: E402,F401


def write(name, device, params):
    layout = pya.Layout()
    layout.dbu = 0.001
    pcell = layout.create_cell(device, "SG13_dev", params)
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(os.path.join(out, f"{name}.gds"))  # noqa: F821
    box = top.dbbox()
    print(f"{name}: {box.width():.3f} x {box.height():.3f} um at {box.left:.3f} {box.bottom:.3f}")


for count in nx.split():  # noqa: F821
    write(f"npn13g2_x{count}", "npn13G2", {"Nx": int(count)})

width, length, bends = rb.split()  # noqa: F821
write("rppd_rb", "rppd", {"w": f"{width}u", "l": f"{length}u", "b": int(bends)})
