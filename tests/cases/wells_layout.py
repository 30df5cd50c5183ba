# Well geometry with known areas for the junction test

import sys

import klayout.db as db

# A 10 x 8 um and a 6 x 5 um deep n-well, each with its n-well ring, and a 4 x 3 um n-well apart
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("wells")
um = 1000
dnwell, nwell = layout.layer(64, 18), layout.layer(64, 20)
nwell_text, pwell_text = layout.layer(64, 5), layout.layer(64, 59)
for x, width, height in ((0, 10, 8), (30, 6, 5)):
    top.shapes(dnwell).insert(db.Box(x * um, 0, (x + width) * um, height * um))
    ring = db.Region(db.Box(x * um - 400, -400, (x + width) * um + 400, height * um + 400))
    ring -= db.Region(db.Box(x * um + 1030, 1030, (x + width) * um - 1030, height * um - 1030))
    top.shapes(nwell).insert(ring)
top.shapes(nwell).insert(db.Box(20 * um, 0, 24 * um, 3 * um))

# Each ring on vdd, its p-well on pw or xboot_b, the n-well apart on xboot_t
labels = [("vdd", nwell_text, 200, 4000), ("vdd", nwell_text, 30200, 2500), ("pw", pwell_text, 5000, 4000),
          ("xboot_b", pwell_text, 33000, 2500), ("xboot_t", nwell_text, 22000, 1500)]
dropped = sys.argv[2] if len(sys.argv) > 2 else None
for name, layer, x, y in labels:
    if name != dropped:
        top.shapes(layer).insert(db.Text(name, db.Trans(x, y)))
layout.write(sys.argv[1])
print(f"wells_layout: wrote {sys.argv[1]}" + (f" without the {dropped} label" if dropped else ""))
