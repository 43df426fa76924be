# =============================================================================
# finish_gds.py  EXTBlock over the divider's rppd resistors
# =============================================================================

# Run by KLayout in batch: klayout -b -r finish_gds.py -rd source=A -rd target=B.
# Magic writes rppd without EXTBlock (111/0), which the kit's rule deck needs
# 0.18 um beyond the resistor's poly, heads included.


import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18

try:
    source, target  # noqa: B018  (set by klayout -rd)
except NameError:
    raise RuntimeError("finish_gds.py needs -rd source=IN.gds -rd target=OUT.gds")

layout = db.Layout()
layout.read(source)
tops = layout.top_cells()
if len(tops) != 1:
    raise RuntimeError(f"{source} has {len(tops)} top cells, not one")
top = tops[0]

bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES))).merged()
poly = (db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY))) + bodies).merged()
resistors = poly.interacting(bodies)
if resistors.is_empty():
    raise RuntimeError(f"{source} holds no rppd body on {POLYRES}")

margin = int(round(MARGIN_UM / layout.dbu))
block = db.Region([db.Box(shape.bbox()).enlarged(margin, margin) for shape in resistors.each()]).merged()
top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(target)
print(f"EXTBlock over {resistors.count()} resistors, written to {target}")
