# One kit PCell to GDS
import json

import pya

# Read the request (name, params, cell and out come from klayout -rd)
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcell: library SG13_dev is not loaded, check KLAYOUT_PATH")
params = json.loads(params)  # noqa: F821

# Build the device
# Sizes must be strings ('2u') and counts integers, the forms that the kit's
# PCell code parses. A PCell that raises leaves an empty cell and KLayout
# carries on, so an empty result is an error here.
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(cell)  # noqa: F821
declaration = library.layout().pcell_declaration(name)  # noqa: F821
if declaration is None:
    raise SystemExit(f"pcell: SG13_dev has no PCell {name}")  # noqa: F821
known = {p.name for p in declaration.get_parameters()}
unknown = set(params) - known
if unknown:
    raise SystemExit(f"pcell: {name} has no parameter {sorted(unknown)}")  # noqa: F821
variant = layout.create_cell(name, "SG13_dev", params)  # noqa: F821
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))

# Write it flat, so the GDS holds one static cell
top.flatten(True)
box = top.dbbox()
if box.empty() or top.is_empty():
    raise SystemExit(f"pcell: {name} {params} drew nothing")  # noqa: F821
layout.write(out)  # noqa: F821
print(f"pcell: {name} {params} -> {out} ({box.width():.3f} x {box.height():.3f} um)")  # noqa: F821
