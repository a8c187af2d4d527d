# ucpadmod

ucpadmod writes Liberty and IBIS models of the sky130 GPIO pad `sky130_fd_io__top_gpiov2` from its own ngspice runs. It extracts the pad's layout from the kit, simulates it at training corners that it chooses itself, fits a response surface to every table entry, and predicts the tables at the corners that you ask for. The kit corners of the Liberty files are never training corners. A corner of an IBIS request can be one (the min corner of the default request is training corner 0), and its tables are then still the surfaces' predictions.

This release covers the push-pull drive mode (DM[2:0] = 110, SLOW low) in the 3v3 band, the arcs from OUT to PAD and from PAD to IN, Liberty files at the kit corners `tt_tt_025C_1v80_3v30` and `ss_ss_100C_1v60_3v00`, and an IBIS 5.0 file of any request inside the band with the model's `[Pulldown]`, `[Pullup]`, `[GND Clamp]` and `[POWER Clamp]` tables and C_comp at typ, min and max. The I-V tables meet their bound at the held-out points, at the validation corners and at the probe corners, and `bin/ucpadmod ibis` refuses a request with a corner strictly between 1.25 C and 21.875 C, where [GND Clamp] misses at one unseen corner (`signoff/pending`, row `ucpadmod:ibis:iv_cool`). The V-t waveforms and `[Ramp]` are not written yet. What is not built yet is listed in `signoff/pending`.

## Commands

You need two commands.

| command | what it does |
|---|---|
| `make models` | installs what is missing, builds the extension, extracts the pad, simulates every training corner, writes the Liberty files under `build/lib/` and the IBIS file of the embedded default request under `build/ibis/`, and runs the `outpad` and `padin` benches at both kit corners and the `heldout` bench at every held-out triple, with their reports in `doc/reports/` |
| `make test` | extracts the pad, runs the tcltest files (among them the I-V jobs of three corners, which need the extracted netlist), writes the Liberty files and the default request's IBIS file from the committed training data, and runs `signoff run signoff/gpiov2.toml` once. The direct PAD to IN runs of the `padin` bench at both kit corners, the direct I-V runs of the `heldout` bench at the first held-out triple, and the repeat of five jobs of one training corner against the committed training data go through one pool (`bin/ucpadmod direct`), longest job first, on the cores that `signoff`'s own runs leave free. Where they leave none free, the pool runs before `signoff` on every core |

`make test` is what CI runs. Its time is given in the method document, section Proof at the kit corners.

## Tools you need

The machine must provide ngspice 45, Magic, netgen, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`. `make models` and `.ci/run` install the Debian packages that the project builds with (Tcl, tcllib, SWIG, Eigen, g++), and the IBIS parser of PyIBIS-AMI 10.1.0 with the three packages that it imports (numpy, parsec and traits) in a Python environment under `build/pyibis`.

Where ngspice, netgen, the built fit extension or the kit is missing, the tcltest files that need it fail with a message that names it, and `tests/all.tcl` counts any skipped test as a failure.

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures that all stand in `signoff/pending`, and is not signed off.

An IBIS file is read back by the project's own reader and by the IBIS parser of PyIBIS-AMI (`pyibisami.ibis`), and the comparison fails where the two readings disagree on a number. The PyPI package named `pybis` is an unrelated openBIS client and is not used.

## How the models are made

1. `bin/ucpadmod netlist` extracts the pad's layout with Magic (capacitance only, 0.1 fF threshold), maps the two out-of-bin ESD transistors of the input path to `sky130_fd_pr__nfet_g5v0d10v5` of the same size, drops conductors that only capacitors touch, fails on a floating node, writes the capacitors in a canonical form (merged by node pair, rounded to three significant digits, sorted) so that two extractions give the same file, and compares a device-only extraction with the kit's schematic in netgen. The result is `build/netlist/sky130_fd_io__top_gpiov2.spice`, the netlist that every run and `signoff` simulate.
2. `bin/ucpadmod design` writes the fixed training design, a D-optimal subset of the band's three-level grid, and the I-V design of 25 further corners at five temperatures between the training temperatures (`doc/reports/training_design.md`).
3. `bin/ucpadmod train` simulates the training corners with the decks in `decks/`, one ngspice process for each job, and parses every waveform back. `-commit` replaces the committed training data in `pads/training/`, `-check` repeats five fixed jobs of the check corner (the I-V sweeps against VSSIO, OUT to PAD into 0.01 pF and 14.46 pF, PAD to IN into 0.01 pF, and the pin capacitances) and fails on a difference beyond one part in a million, `-resume` runs again only the jobs of an earlier run that did not finish, `-loads 6,10` simulates only those OUT to PAD loads of the grid and adds them to the committed data, and `-kinds pad_in` (or `iv`) simulates only that kind of run and adds it to the committed data. Training also runs the I-V jobs at the 25 corners of the I-V design (`-kinds clamp` alone) and keeps their four I-V tables, so that every I-V table is fitted on 45 corners at eight temperatures. A job that ngspice does not finish fails the run with its corner and edge named. `-skip JOB` leaves such a job out, the training data list it, and `bin/ucpadmod pending -check` fails unless `signoff/pending` holds the row `ucpadmod:training:JOB`. The training data carry the SHA-256 hash of the netlist they were simulated on, and every later stage fails on another netlist.
4. `bin/ucpadmod liberty` fits one surface per table entry and writes a Liberty file per kit corner.
5. `bin/ucpadmod ibis -request FILE` writes the IBIS file of a request (`requests/default_3v3.tcl` unless you name another). A request names the pad, the band, the typ, min and max corners, the drive modes, the fixtures and the package, as the default shows. A request outside the band's box, with a missing or unknown key or a garbled value, or with a corner in a temperature interval where the I-V model misses (listed in `lib/ucpadmod/band.tcl` with its pending row), is refused with a message that names what is wrong, and no file is written. The corner with the larger predicted OUT to PAD delay goes to the min column and the other to max, whichever order the request gives them in, and the command says when it reordered them. Every file is read back by the project's own reader, checked against the IBIS Quality checks that its keywords fall under, and read by PyIBIS-AMI's parser, and it is not written where a check fails. PyIBIS-AMI refuses an I/O model without `[Ramp]`, so until the V-t waveforms are built it reads a copy of the file with a stand-in `[Ramp]`, which both readers read.
6. `bin/ucpadmod kit` is a bench that `signoff` runs besides its own checks. It compares the written tables with the kit's own table of the same corner. `bin/ucpadmod outpad -report FILE` simulates OUT to PAD at the kit corner at every grid point and in the middle of every cell of the written tables, and writes a short report. `make models` runs it, and CI leaves it to `signoff`'s own arcs check. `bin/ucpadmod padin` does the same for PAD to IN, which `signoff` does not simulate, and `signoff` runs it as its `padin` bench (spec row `pad_to_in`). `bin/ucpadmod heldout` simulates the I-V sweeps directly at the held-out triples, writes each triple as one IBIS file, reads it back and compares every row of every column with the direct run at that column's own corner, and `signoff` runs it as its `heldout` bench (spec rows `heldout_iv` and `heldout_files`).

The pad is described in `pads/sky130_fd_io__top_gpiov2.tcl`, which holds the ports, the ties, the drive mode and the Liberty grids. The method and its figures are in `doc/`.

Each stage of `bin/ucpadmod` has its own file in `lib/ucpadmod/`, and its tests stand in the test file of the same name in `tests/`.

| file | stage |
|---|---|
| `flow.tcl` | the command table, options and settings shared by the stages |
| `extract.tcl` | `netlist`: extraction, canonical form and the LVS comparison |
| `design.tcl` | `design`: the training design |
| `train.tcl` | `train`: training runs, adding loads or kinds of run, and the repeat check |
| `assemble.tcl` | `liberty`: surfaces, predictions and the Liberty library of each kit corner |
| `bench.tcl` | `kit`, `outpad` and `padin`: the benches, their direct runs and their comparison |
| `models.tcl` | `ibis` and `heldout`: the IBIS file of a request and the held-out bench |
| `direct.tcl` | `direct`: the one pool of the direct runs that `make test` makes for `signoff`'s benches, with the repeat of the check corner |
| `pending.tcl` | `pending`: the pending list and its checks |

The stages call `characterise.tcl` (jobs and measurement of the runs), `decks.tcl`, `measure.tcl`, `run.tcl` (the worker pool), `model.tcl` and `surface.tcl` (the fit), `band.tcl` (bands, the I-V grid and the held-out points), `request.tcl` (requests), `liberty.tcl` (the Liberty writer and its checks), `libread.tcl` (the Liberty reader) and `ibis.tcl` with its parts `ibis_write.tcl` (the IBIS writer), `ibis_read.tcl` (its own reader), `ibis_quality.tcl` (its quality checks) and `ibis_peer.tcl` (the PyIBIS-AMI peer).

## Liberty conventions

The load index of OUT to PAD is the total capacitance of the PAD net, including PAD's own capacitance with the driver off, as the kit and OpenSTA count it. Delays are taken at 50 % of each supply and transitions from 20 % to 80 %.

The tables assume a raised-cosine input edge, v = (1 - cos(pi t / T)) / 2, whose 20 % to 80 % time is the transition index (T = index / 0.40966). The decks drive it as a PWL of 16 segments with points at exactly the 20 % and 80 % times. Each Liberty file states this shape in its `normalized_driver_waveform` group (`raised_cosine`), and `signoff/gpiov2.toml` gives `signoff` the same points as `[models] waveform`. A tool that drives the cell with a straight ramp of the same 20 % to 80 % time sees a slightly different edge.
