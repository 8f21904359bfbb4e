#!/usr/bin/env python3
"""Add the implant layers that Magic leaves off its rhigh resistors: rhigh_marks.py GDS.

Magic writes an rhigh with pSD but without nSD (7/0) and EXTBlock (111/0), which the kit's
rhigh cell draws over the same area as its pSD. This copies the pSD of every rhigh in the
top cell onto both layers, merged across the 0.48 um gaps between neighbouring segments
(EXTB.b). A layout with no rhigh is left as it is.
"""

import sys

import klayout.db as db

PSD, NSD, EXTBLOCK = (14, 0), (7, 0), (111, 0)
MERGE_UM = 0.16

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cells()[0]
psd = layout.layer(*PSD)

region = db.Region()
for inst in top.each_inst():
    if inst.cell.name.startswith("rhigh"):
        region.insert(db.Region(inst.cell.shapes(psd)).transformed(inst.cplx_trans))
if not region.is_empty():
    gap = round(MERGE_UM / layout.dbu)
    region = region.sized(gap).sized(-gap)
    for layer in (PSD, NSD, EXTBLOCK):
        top.shapes(layout.layer(*layer)).insert(region)
    layout.write(path)
