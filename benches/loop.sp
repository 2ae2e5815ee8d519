Riofil closed loop: acquisition, settled delay, settling from start_lsb, strobe moves
.param vdd=1.2 vddd=1.2
.param start_lsb=0
.include $ROOT/benches/loop_core.inc

* xtrtol 2 lifts ngspice's forced trtol of 1 for XSPICE devices to 2: 16% fewer
* accepted points, with every run's transitions and codes unchanged and delays within
* 0.6 ps on the pair park (doc/design_notes.rst)
.option method=gear reltol=1e-3 xtrtol=2
.tran 200p 12.02u

.control
set num_threads=1
save v(outp) v(outn) v(strobe) v(clk) v(rstn) v(data) v(vddd) v(vcm)
+ v(fo0) v(fo1) v(fo2) v(fo3) v(fo4) v(fo5) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
+ v(fopark) v(qpark) v(rail) v(settled) v(restarted) v(window) v(done)
+ v(xdut.x1p) v(xdut.x1n) v(selectlate) v(selectearly) v(following)
* stop above the measurement's threshold (vddd/2), so the last sample shows done
stop when v(done) > 1.0
run
set wr_singlescale
* Twelve digits, because the step can fall below 0.01 ps at a comparator
* decision, and eight digits would repeat a time.
set numdgt=12
set wr_vecnames
wrdata loop.dat v(outp) v(outn) v(strobe) v(clk) v(rstn) v(data) v(vddd) v(vcm)
+ v(fo0) v(fo1) v(fo2) v(fo3) v(fo4) v(fo5) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
+ v(settled) v(restarted) v(window) v(done) v(rail) v(xdut.x1p) v(xdut.x1n)
+ v(fopark) v(qpark) v(selectlate) v(selectearly) v(following)
rusage all > rusage.txt
let points = length(time)
echo "points = $&points"
.endc
.end
