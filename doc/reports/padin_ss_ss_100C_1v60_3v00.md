# PAD to IN against direct runs at ss_ss_100C_1v60_3v00

Written by `bin/ucpadmod padin -corner ss_ss_100C_1v60_3v00 -report doc/reports/padin_ss_ss_100C_1v60_3v00.md` at commit 8fd384ef92f5,
on the netlist with SHA-256 8174ddcc2c16dd9a.

The bench simulated the arc's deck at the kit corner at 18 points, every grid
point of the written tables and the middle of every cell, and looked each
direct value up in the written Liberty file. The error ratio is the error divided
by 5 % of the direct value or 2 ps, whichever is larger, and must not exceed 1.

| table | entries | worst error ratio | where |
|---|---|---|---|
| cell_fall | 18 | 0.1430 | cell_fall at 1.255 ns, 0.25 pF: table 2.66183 ns, ngspice 2.68099 ns |
| cell_rise | 18 | 0.0777 | cell_rise at 1.255 ns, 0.25 pF: table 2.40275 ns, ngspice 2.41212 ns |
| fall_transition | 18 | 0.2258 | fall_transition at 3.75 ns, 0.055 pF: table 0.18489 ns, ngspice 0.18700 ns |
| rise_transition | 18 | 0.3609 | rise_transition at 7.5 ns, 0.055 pF: table 0.19007 ns, ngspice 0.18670 ns |
| all | 72 | 0.3609 | rise_transition at 7.5 ns, 0.055 pF: table 0.19007 ns, ngspice 0.18670 ns |
