import json

import pya

# the pmos PCell marks its bulk pin with a Substrate box over the drain, which Magic reads as a substrate tie
DROPPED_LAYERS = {(40, 0)}

request = json.load(open(globals()["request"]))
output = globals()["output"]

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("SG13_dev PCell library not found under KLAYOUT_PATH")

layout = pya.Layout()
layout.technology_name = "sg13g2"
for item in request:
    variant = layout.create_cell(item["kind"], "SG13_dev", {"w": item["w"], "l": item["l"], "ng": item["fingers"]})
    if variant is None:
        raise SystemExit(f"PCell {item['kind']} could not be made")
    device = layout.create_cell(item["name"])
    device.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    device.flatten(True)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in DROPPED_LAYERS:
            device.shapes(index).clear()
    if device.bbox().empty():
        raise SystemExit(f"PCell {item['kind']} {item['w']}/{item['l']} drew nothing")

options = pya.SaveLayoutOptions()
options.select_all_layers()
options.clear_cells()
for item in request:
    options.add_cell(layout.cell_by_name(item["name"]))
layout.write(output, options)
