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

The stage also records the netlist's fingerprint: a hash of every element
line but the capacitors, the count of capacitors and their total. Magic
writes the capacitors of the same layout in another order from one run to
the next, and changes the seventh digit of a few values, so their lines
cannot be hashed as they are. Two extractions of the pad, in the project's
tree and in a fresh clone, gave the same device lines and 4,250
capacitors, with totals of 7,363.18787 fF and 7,363.18786 fF. The committed
training data carry the fingerprint of the netlist that they were
simulated on, and every later stage fails when the device lines or the
count differ, or when the totals differ by more than one part in a
million.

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
