Riofil start-up: supply ramp, bias start-up, common mode of every filter node
.param vdd=1.2 vddd=1.2
.include $ROOT/cells/riofil.spice
.include $ROOT/cells/biquad.spice

* supplies ramp together from zero in 1 us
vsupply vdd 0 pwl(0 0 1u {vdd})
vlogic vddd 0 pwl(0 0 1u {vddd})

* logic outputs follow vddd: codes at reset (32, 32), data low, strobe idle
bcode5 fo5 0 v=v(vddd)
bq5 q5 0 v=v(vddd)
rfo0 fo0 0 1k
rfo1 fo1 0 1k
rfo2 fo2 0 1k
rfo3 fo3 0 1k
rfo4 fo4 0 1k
rq0 q0 0 1k
rq1 q1 0 1k
rq2 q2 0 1k
rq3 q3 0 1k
rq4 q4 0 1k
rdata data 0 50
rstrobe strobe 0 50

* data driver idle at vcm, Q reference around vcm
bdrivep drivep 0 v=v(vcm)
rdrivep drivep inp 50
bdriven driven 0 v=v(vcm)
rdriven driven inn 50
.include $ROOT/benches/reference.inc
cportp outp 0 100f
cportn outn 0 100f

xdut inp inn data strobe vrefp vrefn fo0 fo1 fo2 fo3 fo4 fo5 q0 q1 q2 q3 q4 q5
+ outp outn vcm clk dec_lp dec_bp vdd 0 riofil

.option method=gear reltol=1e-4
.tran 1n 3u

.control
set num_threads=1
save v(vcm) v(inp) v(inn) v(outp) v(outn) v(xdut.x1p) v(xdut.x1n)
+ v(xdut.xbiquad.x2p) v(xdut.xbiquad.x2n) i(vsupply)
run
let cm_x1 = abs((v(xdut.x1p) + v(xdut.x1n))/2 - v(vcm))
let cm_x2 = abs((v(xdut.xbiquad.x2p) + v(xdut.xbiquad.x2n))/2 - v(vcm))
let cm_out = abs((v(outp) + v(outn))/2 - v(vcm))
let cm_in = abs((v(inp) + v(inn))/2 - v(vcm))
meas tran err_x1 max cm_x1 from=2.5u to=3u
meas tran err_x2 max cm_x2 from=2.5u to=3u
meas tran err_out max cm_out from=2.5u to=3u
meas tran err_in max cm_in from=2.5u to=3u
meas tran vcm_v avg v(vcm) from=2.5u to=3u
meas tran idd_a avg i(vsupply) from=2.5u to=3u
let worst = 1000*max(max(err_x1, err_x2), max(err_out, err_in))
let idd_ua = -1e6*idd_a
echo "cm_err_mv = $&worst"
echo "vcm_v = $&vcm_v"
echo "idd_start_ua = $&idd_ua"
rusage time > cpu.txt
let cpu_s = `tr -dc 0-9. < cpu.txt`
let points = length(time)
echo "cpu_s = $&cpu_s"
echo "points = $&points"
.endc
.end
