import sys

import klayout.db as db

source, cell_name, target = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
cell = layout.cell(cell_name)

# a met1 bar down the cell's left side, across both supply rails
box = cell.bbox()
metal = layout.layer(68, 20)
cell.shapes(metal).insert(db.Box(box.left + 100, box.bottom, box.left + 300, box.top))

options = db.SaveLayoutOptions()
options.add_cell(cell.cell_index())
layout.write(target, options)
