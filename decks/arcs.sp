PAD to IN transients into one load on IN
* Deck template: the deck writer fills each field between at signs, and repeats the block
* from "*@corner" to "*@end" once for each corner of the job.
@MODELS@
.include "@NETLIST@"

* Supplies and ties
vvddio vddio 0 dc @VDDIO@
vvccd vccd 0 dc @VCCD@

* PAD as raised-cosine edges between the rails of VDDIO, in sequence,
* through 1 ohm, which the fastest straight ramps of the deck's first
* version needed to converge with reltol 1e-4
vramp ramp 0 pwl(@RAMP@)
bpad pad_source 0 v = v(vddio) * v(ramp)
rpad pad_source pad 1

* Pad with its output disabled, and OUT held low so that no gate floats
vout out 0 dc 0
@INSTANCE@

* Load on IN
cload in 0 @CLOAD@

.control
set num_threads=1
*@corner
@PROCESS@
* Set options after any reset, which restores the netlist's own; the
* tighter reltol holds the edge times at the largest step that follows.
* Gear integration stops the steps from collapsing on the flat stretch
* after a slow PAD ramp, where trapezoidal integration rang at some corners.
* abstol is 100 pA, a hundred times the default: with the default, Newton's
* iteration on the current of the source that holds OUT low failed on the
* flat top after the slowest PAD rise at one slow, hot corner, and 100 pA
* gave the same delays and transitions to 0.1 ps up to that point.
* trtol 0.3 holds the fastest IN edge's transitions within 0.3 % of a run
* at a 2 ps step, inside the time step's share of an entry; the default
* of 7 left them 2.4 % off (doc/runs/trtol.tcl at commit 3639a38).
option reltol=1e-4 abstol=1e-10 trtol=0.3 method=gear
option temp=@TEMP@
alter vvddio dc=@VDDIO@
alter vvccd dc=@VCCD@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
* Measure the first rise and fall with meas as well, for the cross-check of the parser
meas tran ucpadmod_meas_rise trig v(pad) val=@HALF_VDDIO@ rise=1 targ v(in) val=@HALF_VCCD@ rise=1
meas tran ucpadmod_meas_fall trig v(pad) val=@HALF_VDDIO@ fall=1 targ v(in) val=@HALF_VCCD@ fall=1
wrdata @WAVE@ v(pad) v(in) v(vddio) v(vccd)
echo "ucpadmod done @TAG@"
*@end
.endc
.end
