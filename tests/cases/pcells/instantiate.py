# run inside KLayout after klayout/stilt_library.py: one instance of each STILT PCell
import sys

import pya

layout = pya.Layout()
top = layout.create_cell("TOP")
cases = [("MOSChain", {"polarity": "p", "thick": True, "widths": "1.2,1.2", "lengths": "0.45,0.45",
                       "psd": True}),
         ("MOSChain", {"polarity": "n", "widths": "0.74", "lengths": "0.13"}),
         ("Tap", {"length": 1.92, "p_type": True}),
         ("ViaStack", {"top": "Metal3"}),
         ("Strap", {"length": 1.92})]
for name, parameters in cases:
    variant = layout.create_cell(name, "STILT", parameters)
    if variant is None or variant.bbox().empty():
        print(f"pcell {name}: nothing drawn")
        sys.exit(1)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    print(f"pcell {name}: {variant.bbox()}")
