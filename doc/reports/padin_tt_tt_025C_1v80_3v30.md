# PAD to IN against direct runs at tt_tt_025C_1v80_3v30

Written by `bin/ucpadmod padin -corner tt_tt_025C_1v80_3v30 -report doc/reports/padin_tt_tt_025C_1v80_3v30.md` at commit 8fd384ef92f5,
on the netlist with SHA-256 8174ddcc2c16dd9a.

The bench simulated the arc's deck at the kit corner at 18 points, every grid
point of the written tables and the middle of every cell, and looked each
direct value up in the written Liberty file. The error ratio is the error divided
by 5 % of the direct value or 2 ps, whichever is larger, and must not exceed 1.

| table | entries | worst error ratio | where |
|---|---|---|---|
| cell_fall | 18 | 0.1874 | cell_fall at 1.255 ns, 0.25 pF: table 2.00401 ns, ngspice 2.02297 ns |
| cell_rise | 18 | 0.3766 | cell_rise at 1.255 ns, 0.055 pF: table 1.61945 ns, ngspice 1.65052 ns |
| fall_transition | 18 | 0.2010 | fall_transition at 1.255 ns, 0.055 pF: table 0.12700 ns, ngspice 0.12829 ns |
| rise_transition | 18 | 0.1052 | rise_transition at 3.75 ns, 0.055 pF: table 0.13971 ns, ngspice 0.13898 ns |
| all | 72 | 0.3766 | cell_rise at 1.255 ns, 0.055 pF: table 1.61945 ns, ngspice 1.65052 ns |
