# I-V tables at held-out points against direct runs

Written by `bin/ucpadmod heldout -triples 1,2 -report doc/reports/heldout_all.md` at commit bdc8f22f7e18.

The bench simulated decks/iv.sp directly at each point of the triples below, wrote
each triple as one IBIS file, read it back and compared every row of every column
with the direct run at the point that the file's notes give that column. The
writer puts the point with the larger predicted OUT to PAD delay in min. The error
ratio is the current error divided by 5 % of the direct current or 0.2 mA,
whichever is larger, and must not exceed 1.
The direct runs were reused from `build/heldout/3d659ec8cf5583b7`, `build/heldout/17af75725c639acf`,
made earlier on the same netlist, models, deck, grid and points.

| triple | point | process | VDDIO (V) | VCCD (V) | T (C) |
|---|---|---|---|---|---|
| 1 | weak | -0.5 | 2.97 | 1.6 | 125 |
| 1 | typical | -0.074 | 3.3 | 1.775 | 84.6 |
| 1 | strong | 0.5 | 3.63 | 1.95 | -40 |
| 2 | weak | -0.856 | 3.376 | 1.624 | 73.7 |
| 2 | typical | -0.016 | 3.073 | 1.627 | 3.2 |
| 2 | strong | 0.808 | 3.584 | 1.931 | 108.5 |

| table | rows | worst error ratio | where |
|---|---|---|---|
| pulldown | 600 | 0.7447 | triple 2 typ (typical, p-0.02_v3.07_c1.627_t+3.2): -0.65 V: written -0.0646317 A, ngspice -0.0623116 A |
| gnd_clamp | 600 | 0.5544 | triple 2 min (weak, p-0.86_v3.38_c1.624_t+73.7): -0.60 V: written -0.00302864 A, ngspice -0.00313953 A |
| pullup | 600 | 0.9524 | triple 2 typ (typical, p-0.02_v3.07_c1.627_t+3.2): -0.94 V: written 0.0345314 A, ngspice 0.0329617 A |
| power_clamp | 600 | 0.4246 | triple 2 max (strong, p+0.81_v3.58_c1.931_t+108.5): -1.10 V: written 0.094752 A, ngspice 0.0968073 A |
| all | 2400 | 0.9524 | triple 2 typ (typical, p-0.02_v3.07_c1.627_t+3.2): -0.94 V: written 0.0345314 A, ngspice 0.0329617 A |

The IBIS Quality checks and the PyIBIS-AMI peer gave 17 findings on the written
files; the bench prints each one.
