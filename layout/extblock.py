# Adds EXTBlock (111/0) over the pSD of every rppd that Magic drew, which Magic
# leaves out of its GDS; without it the kit reads no resistor there.
# Run as: klayout -zz -r layout/extblock.py -rd gds=build/layout/lna_core.gds
import pya

layout = pya.Layout()
layout.read(gds)  # noqa: F821
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd_") and cell.name != "rppd_rb" and cell.shapes(extblock).is_empty():
        region = pya.Region(cell.shapes(psd))
        cell.shapes(extblock).insert(region.merged())
layout.write(gds)  # noqa: F821
