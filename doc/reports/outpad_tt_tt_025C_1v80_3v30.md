# OUT to PAD against direct runs at tt_tt_025C_1v80_3v30

Written by `bin/ucpadmod outpad -corner tt_tt_025C_1v80_3v30 -report doc/reports/outpad_tt_tt_025C_1v80_3v30.md` at commit b2298f415256,
on the netlist with SHA-256 8174ddcc2c16dd9a.

The bench simulated the arc's deck at the kit corner at 28 points, every grid
point of the written tables and the middle of every cell, and looked each
direct value up in the written Liberty file. The error ratio is the error divided
by 5 % of the direct value or 2 ps, whichever is larger, and must not exceed 1.
The direct runs were reused from `build/outpad/tt_tt_025C_1v80_3v30/745a7c17617443d0`, made earlier on the same
netlist, models, corner, points and deck.

| table | entries | worst error ratio | where |
|---|---|---|---|
| cell_fall | 28 | 0.1682 | cell_fall at 0.385 ns, 1.3625 pF: table 4.03434 ns, ngspice 4.06855 ns |
| cell_rise | 28 | 0.4898 | cell_rise at 0.385 ns, 1.3625 pF: table 3.70968 ns, ngspice 3.80281 ns |
| fall_transition | 28 | 0.3305 | fall_transition at 0.01 ns, 0.38 pF: table 1.01688 ns, ngspice 1.00035 ns |
| rise_transition | 28 | 0.3591 | rise_transition at 0.385 ns, 8 pF: table 1.59690 ns, ngspice 1.56873 ns |
| all | 112 | 0.4898 | cell_rise at 0.385 ns, 1.3625 pF: table 3.70968 ns, ngspice 3.80281 ns |
