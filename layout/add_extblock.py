"""Adds EXTBlock (111/0) over every poly resistor in the GDS that Magic writes for hakra_core.

Magic's IHP SG13G2 GDS output has no EXTBlock, which the kit's DRC deck asks of
rppd and rhigh (Rppd.d, Rhi.e: EXTBlock encloses the resistor's GatPoly by
0.18 um). Magic writes the body as PolyRes (128/0) and the heads as GatPoly;
the resistor is their union where it touches SalBlock and no Activ, and
EXTBlock is that poly grown by 0.18 um, drawn in the top cell.

    klayout -b -r add_extblock.py -rd src=raw.gds -rd dst=final.gds
"""

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
ACTIV = (1, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18

layout = db.Layout()
layout.read(src)  # noqa: F821 -- set by klayout -rd src=...
top = layout.top_cell()
dbu = layout.dbu


def region(layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


poly = (region(GATPOLY) + region(POLYRES)).merged()
resistors = poly.interacting(region(SALBLOCK)).not_interacting(region(ACTIV))
extblock = resistors.sized(round(ENCLOSURE_UM / dbu)).merged()
top.shapes(layout.layer(*EXTBLOCK)).insert(extblock)
layout.write(dst)  # noqa: F821
print(f"add_extblock: {extblock.count()} EXTBlock shape(s) over {resistors.count()} resistor(s)")
