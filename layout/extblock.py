import pya

layout = pya.Layout()
layout.read(source)
marker = layout.layer(128, 0)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)

# Magic writes rppd without its EXTBlock (111/0). Every cell that holds a poly resistor
# marker (128/0) gets EXTBlock over its pSD, as the kit's own PCell draws it.
for cell in layout.each_cell():
    if not cell.shapes(marker).is_empty():
        for shape in cell.shapes(psd).each():
            cell.shapes(extblock).insert(shape)
layout.write(target)
