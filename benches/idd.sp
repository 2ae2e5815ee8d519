Riofil supply current at maximum codes with data and strobe running
.param vdd=1.2 vddd=1.2
.include $ROOT/cells/riofil.spice
.include $ROOT/cells/biquad.spice
.include $ROOT/build/stim/prbs7.inc
.include $ROOT/benches/drive.inc

* codes at 63, 63 from the logic's drivers
vcodes codes 0 {vddd}
rfo0 codes fo0 1k
rfo1 codes fo1 1k
rfo2 codes fo2 1k
rfo3 codes fo3 1k
rfo4 codes fo4 1k
rfo5 codes fo5 1k
rq0 codes q0 1k
rq1 codes q1 1k
rq2 codes q2 1k
rq3 codes q3 1k
rq4 codes q4 1k
rq5 codes q5 1k

xdut inp inn data strobe vrefp vrefn fo0 fo1 fo2 fo3 fo4 fo5 q0 q1 q2 q3 q4 q5
+ outp outn vcm clk dec_lp dec_bp vdd 0 riofil

* A 200 ps step gave the same current within 0.1 uA as 20 ps, at half the CPU.
.option method=gear reltol=1e-4
.tran 200p 420n

.control
set num_threads=1
save i(vsupply) v(outp) v(outn)
run
meas tran idd_a avg i(vsupply) from=220n to=420n
let idd_ma = -1000*idd_a
echo "idd_ma = $&idd_ma"
rusage time > cpu.txt
let cpu_s = `tr -dc 0-9. < cpu.txt`
let points = length(time)
echo "cpu_s = $&cpu_s"
echo "points = $&points"
let points_per_bit = points / 42
echo "points_per_bit = $&points_per_bit"
.endc
.end
