# The flow streams its pins on the pin purpose (met1 to met5, datatype 16) alone, and the router
# stops short of the pin's far end, so the label there sat on no metal. Drawing metal is added
# under each pin shape of the top cell.
import pya

METALS = (68, 69, 70, 71, 72)
PIN, DRAWING = 16, 20

layout = pya.Layout()
layout.read(source)
if len(layout.top_cells()) != 1:
    raise RuntimeError(f"{source}: {len(layout.top_cells())} top cells")
top = layout.top_cell()
for metal in METALS:
    pins = layout.find_layer(metal, PIN)
    if pins is not None:
        top.shapes(layout.layer(metal, DRAWING)).insert(pya.Region(top.shapes(pins)))
layout.write(target)
