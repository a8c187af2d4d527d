OUT to PAD transients into one load on PAD
* Deck template: the deck writer fills each field between at signs, and repeats the block
* from "*@corner" to "*@end" once for each corner of the job.
@MODELS@
.include "@NETLIST@"

* Supplies and ties
vvddio vddio 0 dc @VDDIO@
vvccd vccd 0 dc @VCCD@

* OUT as raised-cosine edges between the rails of VCCD, in sequence
vramp ramp 0 pwl(@RAMP@)
bout out 0 v = v(vccd) * v(ramp)

* Pad in the mode under test
@INSTANCE@

* Capacitance outside the pad
cload pad 0 @CLOAD@

.control
set num_threads=1
*@corner
@PROCESS@
* Set options after any reset, which restores the netlist's own; the
* tighter reltol holds the edge times at the largest step that follows
option reltol=1e-4
option temp=@TEMP@
alter vvddio dc=@VDDIO@
alter vvccd dc=@VCCD@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
* Measure the first rise with meas as well, for the cross-check of the parser
meas tran ucpadmod_meas_rise trig v(out) val=@HALF_VCCD@ rise=1 targ v(pad) val=@HALF_VDDIO@ rise=1
wrdata @WAVE@ v(out) v(pad) v(vddio) v(vccd)
echo "ucpadmod done @TAG@"
*@end
.endc
.end
