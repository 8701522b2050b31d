import sys

import klayout.db as db

source, cell_name, target = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
top = layout.cell(cell_name)
if top is None:
    sys.exit(f"pad_flatten: {source} holds no cell {cell_name}")

# keep the top cell's texts only
texts = []
for layer in layout.layer_indexes():
    for shape in top.shapes(layer).each(db.Shapes.STexts):
        texts.append((layer, shape.text))
if not texts:
    sys.exit(f"pad_flatten: {cell_name} has no text of its own, so its ports would have no names")

# Flattening copies every subcell's texts into the top cell, where Magic would join nets that only share
# a label name, so all texts go and the top cell's own come back.
top.flatten(-1, True)
for layer in layout.layer_indexes():
    shapes = top.shapes(layer)
    for shape in list(shapes.each(db.Shapes.STexts)):
        shapes.erase(shape)
for layer, text in texts:
    top.shapes(layer).insert(text)

options = db.SaveLayoutOptions()
options.add_cell(top.cell_index())
layout.write(target, options)
print(f"texts = {len(texts)}")
