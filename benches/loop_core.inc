* Riofil with its adaptation logic co-simulated, driven by PRBS-7 data.
* Shared by the loop deck and the settled bench's acquisition.

.include $ROOT/cells/riofil.spice
.include $ROOT/cells/biquad.spice
.include $ROOT/build/stim/prbs7.inc
.include $ROOT/benches/drive.inc

xdut inp inn data strobe vrefp vrefn fo0 fo1 fo2 fo3 fo4 fo5 q0 q1 q2 q3 q4 q5
+ outp outn vcm clk dec_lp dec_bp vdd 0 riofil

* reset released after the filter has settled on the first bits
vrstn rstn 0 pwl(0 0 60n 0 60.1n {vddd})
vlogic vddd 0 {vddd}

* restart offset from start_lsb, two's complement
.param start_unsigned = {start_lsb < 0 ? start_lsb + 64 : start_lsb}
voff0 off0 0 {vddd*(start_unsigned - 2*floor(start_unsigned/2))}
voff1 off1 0 {vddd*(floor(start_unsigned/2) - 2*floor(start_unsigned/4))}
voff2 off2 0 {vddd*(floor(start_unsigned/4) - 2*floor(start_unsigned/8))}
voff3 off3 0 {vddd*(floor(start_unsigned/8) - 2*floor(start_unsigned/16))}
voff4 off4 0 {vddd*(floor(start_unsigned/16) - 2*floor(start_unsigned/32))}
voff5 off5 0 {vddd*(floor(start_unsigned/32) - 2*floor(start_unsigned/64))}

* logic: bridges in, the co-simulated bench wrapper, bridges out
abridgein [clk rstn data dec_lp dec_bp off0 off1 off2 off3 off4 off5]
+ [dclk drstn ddata ddeclp ddecbp doff0 doff1 doff2 doff3 doff4 doff5] tologic
.model tologic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)

alogic [doff5 doff4 doff3 doff2 doff1 doff0 ddecbp ddeclp ddata drstn dclk]
+ [dspare ddone dwindow drestarted dsettled drail dqpark dfopark
+ dq5 dq4 dq3 dq2 dq1 dq0 dfo5 dfo4 dfo3 dfo2 dfo1 dfo0] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/loop_bench.vvp"]

* code drivers: the logic's output cells, about 1 kOhm, on vddd
abridgeout [dfo0 dfo1 dfo2 dfo3 dfo4 dfo5 dq0 dq1 dq2 dq3 dq4 dq5]
+ [fo0drv fo1drv fo2drv fo3drv fo4drv fo5drv q0drv q1drv q2drv q3drv q4drv q5drv] tocode
.model tocode dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p)
rfo0 fo0drv fo0 1k
rfo1 fo1drv fo1 1k
rfo2 fo2drv fo2 1k
rfo3 fo3drv fo3 1k
rfo4 fo4drv fo4 1k
rfo5 fo5drv fo5 1k
rq0 q0drv q0 1k
rq1 q1drv q1 1k
rq2 q2drv q2 1k
rq3 q3drv q3 1k
rq4 q4drv q4 1k
rq5 q5drv q5 1k

* bench flags for the measurement, not part of the IP
abridgeflag [dfopark dqpark drail dsettled drestarted dwindow ddone]
+ [fopark qpark rail settled restarted window done] toflag
.model toflag dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p)
