Netlist of the pad
==================

Design
------

Every ngspice run of the project and of ``signoff`` simulates one netlist,
``build/netlist/sky130_fd_io__top_gpiov2.spice``. The netlist stage
(``bin/ucpadmod netlist``) extracts it from the kit's layout of
``sky130_fd_io__top_gpiov2`` with Magic, capacitance only, flat, with
coupling capacitors, and then prepares it for ngspice.

.. list-table::
   :header-rows: 1

   * - Step
     - What it does
     - Fails when
   * - Extraction
     - ``extract all``, then ``ext2spice`` three times: at the capacitance
       threshold, with every capacitor, and device-only for LVS
     - Magic fails or writes no netlist
   * - ESD mapping
     - Maps every ``sky130_fd_pr__esd_nfet_g5v0d10v5`` to
       ``sky130_fd_pr__nfet_g5v0d10v5`` of the same size, because no model
       bin covers their 5.57 µm width
     - the count differs from the pad description's (2)
   * - Node check
     - Drops the capacitors of a conductor that no device or resistor
       touches, and reports it
     - a node that only gates, bulks and capacitors touch, with no DC path
   * - Capacitance check
     - Sums the capacitance kept against Magic's total
     - less than half of Magic's capacitance is kept
   * - LVS
     - Compares the device-only extraction with the kit's schematic in
       netgen (see the LVS document)
     - a difference on the path from OUT to PAD or from PAD to IN, or
       differing device counts
   * - Wrapping
     - Writes the elements inside ``.subckt`` with the kit's port order

Canonical capacitors
--------------------

Magic writes the capacitors of the same layout in another order from one
run to the next, and with the last of their five decimals changed on a
few values (20.20729 fF in one run and 20.2073 fF in another, between
VSSA and VSSIO). The netlist stage therefore puts the capacitors into a
canonical form before it writes the netlist:

1. The two nodes of each capacitor are put in ascending order, and the
   capacitors between the same two nodes are merged into one.
2. Each value is rounded to three significant digits and written in fF,
   which moves no capacitor by more than 0.5 %.
3. The capacitors are sorted by their nodes and numbered in that order.

The stage then checks the result against Magic's own lines: every pair of
nodes must appear once, in order, and no value may differ from the merged
one by more than 0.5 %. Two runs of the stage on the same kit and Magic
therefore write byte-identical netlists, and the training data are tied to
the netlist by the SHA-256 hash of the whole file. Every later stage fails
when the hash differs.

Three digits were chosen against the capacitors that were seen to vary.
In five extractions (two netlist stages in separate clones, two Magic runs
with address randomisation turned off, one more netlist stage), nine
capacitors varied, each by one unit of the fifth decimal. With four
digits, 0.44736 fF and 0.44735 fF (between ``DRVLO_H_N`` and
``a_7799_1681#``) round to different values, so four digits do not give a
repeatable netlist. With three digits every one of the five extractions
gave the same hash. The closest of the varying values to a rounding
boundary is 6.56502 fF to 6.56503 fF (between ``ANALOG_SEL`` and
``VSSIO``), 2e-5 fF above 6.565 fF. A change of three units in its last
decimal would change the hash, and the training stage would then fail
rather than use data of another netlist.

Results
-------

The figures below come from one run of ``bin/ucpadmod netlist`` on the
kit in ``$PDK_ROOT``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Extraction time
     - 236 s on one core
   * - Devices
     - 1,836 transistors and resistors, 2 of them mapped ESD transistors
   * - Capacitance kept at the threshold
     - 7,363 fF of 7,545 fF (97.6 %)
   * - Conductors dropped
     - one untapped n-well of the output path, 18.3 fF to VDDIO
   * - Canonical form
     - 4,250 capacitors, none merged, 7,363.188 fF before and 7,360.102 fF
       after rounding; largest change of one capacitor 0.498 %
   * - Hash
     - ``8174ddcc2c16dd9a...`` (the header of the committed training data
       holds it whole)
   * - LVS
     - matches uniquely, 969 devices and 519 nets on each side after
       merging

Capacitance threshold
---------------------

The threshold sets how many coupling capacitors the netlist holds. It was
chosen from one 45 ns transient of the pad at each threshold, at tt, 25 C,
VDDIO 3.30 V, VCCD 1.80 V, push-pull mode, 0.01 pF on PAD, with a largest
time step of 100 ps and one ngspice thread. The deck drove OUT with a
rise at 5 ns and a fall at 25 ns, measured the delays from 50 % of OUT to
50 % of PAD, and was run with ``ngspice -b`` on each flat extraction.

.. list-table::
   :header-rows: 1

   * - Threshold (fF)
     - Capacitors
     - Capacitance (fF)
     - Run time (s)
     - Rise delay (ns)
     - Fall delay (ns)
     - PAD rise, 20 % to 80 % (ns)
   * - 0.01
     - 8,039
     - 7,534
     - 112
     - 3.214
     - 3.575
     - 1.270
   * - 0.1
     - 4,253
     - 7,382
     - 88
     - 3.180
     - 3.542
     - 1.251
   * - 0.3
     - 2,655
     - 7,089
     - 90
     - 3.120
     - 3.461
     - 1.227
   * - 1
     - 1,061
     - 6,205
     - 89
     - 2.962
     - 3.292
     - 1.169

The threshold is 0.1 fF. It keeps 98 % of the capacitance of the 0.01 fF
extraction, moves the delays by 1.0 % against it, and takes 21 % less time
a transient. Higher thresholds gain no more time, because the transistors
and not the capacitors then set the cost of a time point, while they move
the delays by 3 % (0.3 fF) and 8 % (1 fF).
