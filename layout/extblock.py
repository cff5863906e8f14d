# Magic writes rppd without EXTBlock, so each resistor's pSD area is copied onto it.
# Run as: klayout -zz -r layout/extblock.py -rd input=FILE -rd output=FILE
import pya

layout = pya.Layout()
layout.read(input)
top = layout.top_cell()

psd = pya.Region(top.begin_shapes_rec(layout.layer(14, 0)))
polyres = pya.Region(top.begin_shapes_rec(layout.layer(128, 0)))
top.shapes(layout.layer(111, 0)).insert(psd.interacting(polyres))
layout.write(output)
