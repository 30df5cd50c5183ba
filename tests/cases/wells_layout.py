# Well geometry with known areas for the junction test

import sys

import klayout.db as db

# A 10 x 8 um deep n-well with its n-well ring, and a 4 x 3 um n-well apart
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("wells")
um = 1000
dnwell, nwell = layout.layer(64, 18), layout.layer(64, 20)
nwell_text, pwell_text = layout.layer(64, 5), layout.layer(64, 59)
top.shapes(dnwell).insert(db.Box(0, 0, 10 * um, 8 * um))
ring = db.Region(db.Box(-400, -400, 10400, 8400)) - db.Region(db.Box(1030, 1030, 8970, 6970))
top.shapes(nwell).insert(ring)
top.shapes(nwell).insert(db.Box(20 * um, 0, 24 * um, 3 * um))

labels = {"vdd": (nwell_text, 200, 4000), "pw": (pwell_text, 5000, 4000), "xboot_t": (nwell_text, 22000, 1500)}
dropped = sys.argv[2] if len(sys.argv) > 2 else None
for name, (layer, x, y) in labels.items():
    if name != dropped:
        top.shapes(layer).insert(db.Text(name, db.Trans(x, y)))
layout.write(sys.argv[1])
print(f"wells_layout: wrote {sys.argv[1]}" + (f" without the {dropped} label" if dropped else ""))
