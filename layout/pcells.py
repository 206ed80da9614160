# run as: klayout -zz -rd root=DIR -rd out=GDS -r layout/pcells.py
import sys

import pya

sys.path.insert(0, f"{root}/layout")
from parts import PARTS

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")

# one PCell at a time, each made static and renamed at once
for name, (pcell, params) in PARTS.items():
    declaration = library.layout().pcell_declaration(pcell)
    values = {key: value for key, value in params.items()}
    variant = layout.add_pcell_variant(library, declaration.id(), values)
    static = layout.convert_cell_to_static(variant)
    layout.rename_cell(static, name)

for cell in list(layout.each_cell()):
    if cell.is_pcell_variant() or cell.is_library_cell():
        layout.delete_cell(cell.cell_index())
layout.cleanup()
layout.write(out)
