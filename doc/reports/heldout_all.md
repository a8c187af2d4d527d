# I-V tables at held-out points against direct runs

Written by `bin/ucpadmod heldout -triples 1,2 -report doc/reports/heldout_all.md` at commit 9bda41b2d270.

The bench simulated decks/iv.sp directly at each point of the triples below, wrote
each triple as one IBIS file, read it back and compared every row of every column
with the direct run at the point that the file's notes give that column. The
writer puts the point with the larger predicted OUT to PAD delay in min. The error
ratio is the current error divided by 5 % of the direct current or 0.2 mA,
whichever is larger, and must not exceed 1.
The direct runs were reused from `build/heldout/feed3e5d2b407d1e`, `build/heldout/89427aade501bdc1`,
made earlier on the same netlist, models, deck, grid and points.

| triple | point | process | VDDIO (V) | VCCD (V) | T (C) |
|---|---|---|---|---|---|
| 1 | weak | -0.5 | 2.97 | 1.6 | 98.3 |
| 1 | typical | -0.17 | 3.3 | 1.775 | 74.9 |
| 1 | strong | 0.5 | 3.63 | 1.95 | -31.8 |
| 2 | weak | -0.62 | 3.207 | 1.829 | 48.5 |
| 2 | typical | -0.28 | 3.511 | 1.752 | -25 |
| 2 | strong | 0.442 | 2.972 | 1.606 | 55.3 |

| table | rows | worst error ratio | where |
|---|---|---|---|
| pulldown | 600 | 0.4433 | triple 2 max (strong, p+0.44_v2.97_c1.606_t+55.3): -0.65 V: written -0.0499061 A, ngspice -0.0510374 A |
| gnd_clamp | 600 | 0.3733 | triple 2 min (weak, p-0.62_v3.21_c1.829_t+48.5): -0.64 V: written -0.00300149 A, ngspice -0.00307614 A |
| pullup | 600 | 0.7090 | triple 1 typ (typical, p-0.17_v3.30_c1.775_t+74.9): -0.92 V: written 0.025655 A, ngspice 0.0265978 A |
| power_clamp | 600 | 0.5821 | triple 1 min (weak, p-0.50_v2.97_c1.600_t+98.3): -1.10 V: written 0.0854578 A, ngspice 0.0880196 A |
| all | 2400 | 0.7090 | triple 1 typ (typical, p-0.17_v3.30_c1.775_t+74.9): -0.92 V: written 0.025655 A, ngspice 0.0265978 A |

The IBIS Quality checks and the PyIBIS-AMI peer gave 28 findings on the written
files; the bench prints each one.
