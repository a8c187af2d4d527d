# OUT to PAD against direct runs at ss_ss_100C_1v60_3v00

Written by `bin/ucpadmod outpad -corner ss_ss_100C_1v60_3v00 -report doc/reports/outpad_ss_ss_100C_1v60_3v00.md` at commit b2298f415256,
on the netlist with SHA-256 8174ddcc2c16dd9a.

The bench simulated the arc's deck at the kit corner at 28 points, every grid
point of the written tables and the middle of every cell, and looked each
direct value up in the written Liberty file. The error ratio is the error divided
by 5 % of the direct value or 2 ps, whichever is larger, and must not exceed 1.
The direct runs were reused from `build/outpad/ss_ss_100C_1v60_3v00/aacae0b43242e1ec`, made earlier on the same
netlist, models, corner, points and deck.

| table | entries | worst error ratio | where |
|---|---|---|---|
| cell_fall | 28 | 0.2590 | cell_fall at 0.385 ns, 1.3625 pF: table 5.56809 ns, ngspice 5.64113 ns |
| cell_rise | 28 | 0.3995 | cell_rise at 0.385 ns, 1.3625 pF: table 5.07620 ns, ngspice 5.17966 ns |
| fall_transition | 28 | 0.4865 | fall_transition at 0.385 ns, 1.3625 pF: table 1.53083 ns, ngspice 1.56900 ns |
| rise_transition | 28 | 0.4441 | rise_transition at 0.385 ns, 1.3625 pF: table 1.93391 ns, ngspice 1.97783 ns |
| all | 112 | 0.4865 | fall_transition at 0.385 ns, 1.3625 pF: table 1.53083 ns, ngspice 1.56900 ns |
