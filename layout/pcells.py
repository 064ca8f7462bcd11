import json

import pya

# Run by KLayout with the kit's PCell library loaded: klayout -zz -r pcells.py -rd spec=... -rd out=...
specs = json.load(open(spec))
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
for name, pcell, params in specs:
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"the kit has no PCell {pcell}")
    wrapper = layout.create_cell(name)
    wrapper.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    wrapper.flatten(True)
for index in [c.cell_index() for c in layout.each_cell() if c.name not in {s[0] for s in specs}]:
    layout.delete_cell(index)
layout.write(out)
