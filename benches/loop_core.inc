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
.func codebit(code, bit) {floor(code/pow(2, bit)) - 2*floor(code/pow(2, bit + 1))}
.param start_unsigned = {start_lsb < 0 ? start_lsb + 64 : start_lsb}
voff0 off0 0 {vddd*codebit(start_unsigned, 0)}
voff1 off1 0 {vddd*codebit(start_unsigned, 1)}
voff2 off2 0 {vddd*codebit(start_unsigned, 2)}
voff3 off3 0 {vddd*codebit(start_unsigned, 3)}
voff4 off4 0 {vddd*codebit(start_unsigned, 4)}
voff5 off5 0 {vddd*codebit(start_unsigned, 5)}

* parked codes to load in place of an acquisition (drift bench), off unless hold_park = 1
.param hold_park=0 hold_fo=0 hold_q=0 seed_codes=0
vhold hold 0 {vddd*hold_park}
vseed seed 0 {vddd*seed_codes}
vhfo0 hfo0 0 {vddd*codebit(hold_fo, 0)}
vhfo1 hfo1 0 {vddd*codebit(hold_fo, 1)}
vhfo2 hfo2 0 {vddd*codebit(hold_fo, 2)}
vhfo3 hfo3 0 {vddd*codebit(hold_fo, 3)}
vhfo4 hfo4 0 {vddd*codebit(hold_fo, 4)}
vhfo5 hfo5 0 {vddd*codebit(hold_fo, 5)}
vhq0 hq0 0 {vddd*codebit(hold_q, 0)}
vhq1 hq1 0 {vddd*codebit(hold_q, 1)}
vhq2 hq2 0 {vddd*codebit(hold_q, 2)}
vhq3 hq3 0 {vddd*codebit(hold_q, 3)}
vhq4 hq4 0 {vddd*codebit(hold_q, 4)}
vhq5 hq5 0 {vddd*codebit(hold_q, 5)}

* strobe moves after the park, off unless strobe_move_ps is set (drive.inc)
vmove move 0 {vddd*(abs(strobe_move_ps) > 0 ? 1 : 0)}

* logic: bridges in, the co-simulated bench wrapper, bridges out
abridgein [clk rstn data dec_lp dec_bp off0 off1 off2 off3 off4 off5 hold
+ hfo0 hfo1 hfo2 hfo3 hfo4 hfo5 hq0 hq1 hq2 hq3 hq4 hq5 seed move]
+ [dclk drstn ddata ddeclp ddecbp doff0 doff1 doff2 doff3 doff4 doff5 dhold
+ dhfo0 dhfo1 dhfo2 dhfo3 dhfo4 dhfo5 dhq0 dhq1 dhq2 dhq3 dhq4 dhq5 dseed dmove] tologic
.model tologic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)

alogic [dmove dseed dhq5 dhq4 dhq3 dhq2 dhq1 dhq0 dhfo5 dhfo4 dhfo3 dhfo2 dhfo1 dhfo0 dhold
+ doff5 doff4 doff3 doff2 doff1 doff0 ddecbp ddeclp ddata drstn dclk]
+ [dfollowing dearly dlate dresumed ddone dwindow drestarted dsettled drail dqpark dfopark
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
abridgeflag [dfopark dqpark drail dsettled drestarted dwindow ddone dresumed dfollowing]
+ [fopark qpark rail settled restarted window done resumed following] toflag
.model toflag dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p)

* Strobe selects for drive.inc. The logic changes them at the falling clk edge, about
* 50 ps after the strobe pin's fall at tt and so before a late copy has fallen. They are
* held back 1 ns to switch while every copy of the strobe is low.
aholdlate dlate dlateheld selectdelay
aholdearly dearly dearlyheld selectdelay
.model selectdelay d_buffer(rise_delay=1n fall_delay=1n)
abridgeselect [dlateheld dearlyheld] [selectlate selectearly] toflag
