# Run inside KLayout (klayout -zz -r layout/pcells.py -rd spec=FILE -rd out=FILE) with
# KLAYOUT_PATH pointing at the kit's klayout folder, so that the SG13_dev library is registered.
import json

import pya

requests = json.load(open(spec))
layout = pya.Layout()
layout.dbu = 0.001

# ONE VARIANT AT A TIME
for name, request in requests.items():
    variant = layout.create_cell(request["pcell"], "SG13_dev", request["params"])
    if variant is None:
        raise SystemExit(f"error: the kit has no PCell {request['pcell']}")
    holder = layout.create_cell(name)
    holder.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))

options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
