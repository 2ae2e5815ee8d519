Riofil comparators: offset, reference error, lag and clock to output

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/strobebuf.spice
.include ../cells/comp_lp.spice
.include ../cells/comp_bp.spice

.param vdd=1.2 vddd=1.2
.param vcm=0.65 vref=0.126

* timing
* Strobe edge k is at tstart + k*tper at the source. Cycle k owns the window
* from 3 ns before its edge to 3 ns before the next, so every input step falls
* in the reset phase.
.param tper=10n tstart=5n tpre=3n
.param ncal=100 nlag=100 ndummy=2
.param ka=2 kb={ka+ncal} kc={kb+ncal} kd={kc+ndummy+nlag} kend={kd+ndummy+nlag+1}

* stimulus
* Offset ramps span +-15 mV (lp) and +-20 mV around -VREF then +VREF (bp).
* Lag cycles cross at 57 mV/ns, the crossing stepped by dstep from dmin after the strobe.
.param rlp=15m rbp=20m amp=0.15 ampbp=0.1 slope=57e6 tret=4.5n tfall=2n
.param dmin=-100p dstep=5p
.param rsrc=2.3k cx1=1p
.csparam vdd_m={vdd} vref_m={vref} tper_m={tper} tstart_m={tstart} tpre_m={tpre}
.csparam ka_m={ka} kb_m={kb} kc_m={kc} kd_m={kd} ncal_m={ncal} ndummy_m={ndummy}
.csparam tstop_m={tstart+kend*tper} rlp_m={rlp} rbp_m={rbp} dmin_m={dmin} dstep_m={dstep}

.func kidx(t) floor((t - tstart + tpre)/tper)
.func tau(t) t - tstart - kidx(t)*tper
.func before(t, k) u(k - 0.5 - kidx(t))
.func dlag(t) dmin + dstep*max(0, kidx(t) - kc - ndummy - (kd - kc)*u(kidx(t) - kd + 0.5))
.func ramp(t, a) max(-a, min(min(a, slope*(tau(t) - dlag(t))), a - 2*a/tfall*(tau(t) - tret)))
.func dramp(t, a) slope*u(a - abs(slope*(tau(t) - dlag(t))))*u(tret - tau(t)) - 2*a/tfall*u(tau(t) - tret)*u(tret + tfall - tau(t))
.func calramp(t, r, k0) max(-r, min(r, -r + 2*r*(t - tstart + tpre - k0*tper)/(ncal*tper)))
.func lagwave(t, a) ramp(t, a)*(2*before(t, kd) - 1)
.func lpwave(t) before(t, kb)*calramp(t, rlp, ka) - (before(t, kc) - before(t, kb))*calramp(t, rlp, kb) + (1 - before(t, kc))*lagwave(t, amp)
.func bpwave(t) before(t, kb)*(calramp(t, rbp, ka) - vref) + (before(t, kc) - before(t, kb))*(calramp(t, rbp, kb) + vref) + (1 - before(t, kc))*(vref + lagwave(t, ampbp))
.func bpslope(t) (1 - before(t, kc))*dramp(t, ampbp)*(2*before(t, kd) - 1)

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm cm 0 {vcm}

* strobe pin
vstb stbsrc 0 pulse(0 {vdd} {tstart-25p} 50p 50p {tper/2-50p} {tper})
rstb stbsrc strobe 50
* estimated pad and route at the strobe pin
cstb strobe 0 50f
xbuf strobe clk vdd vss strobebuf

* lowpass outputs, Gmo load and port load
blpp lpsp 0 v = v(cm) + 0.5*lpwave(time)
blpn lpsn 0 v = v(cm) - 0.5*lpwave(time)
rlpp lpsp lpp {rsrc}
rlpn lpsn lpn {rsrc}
clpp lpp 0 100f
clpn lpn 0 100f
xlp lpp lpn clk declp vdd vss comp_lp

* X1 node, 1 pF with the damping conductance
* Each source leads its target by rsrc*cx1 times the slope, so the node itself
* carries the 57 mV/ns crossing.
bbpp bpsp 0 v = v(cm) + 0.5*(bpwave(time) + rsrc*cx1*bpslope(time))
bbpn bpsn 0 v = v(cm) - 0.5*(bpwave(time) + rsrc*cx1*bpslope(time))
rbpp bpsp bpp {rsrc}
rbpn bpsn bpn {rsrc}
cbpp bpp 0 {cx1}
cbpn bpn 0 {cx1}

* reference, 1 kOhm divider outputs
vrefp refsp 0 {vcm+vref/2}
vrefn refsn 0 {vcm-vref/2}
rrefp refsp refp 1k
rrefn refsn refn 1k

* reference polarity, a logic output
vpol polsrc 0 pwl(0 0 {tstart+(kb-1)*tper+tper/2} 0 {tstart+(kb-1)*tper+tper/2+100p} {vddd})
rpol polsrc pol 200
xbp bpp bpn refp refn pol clk decbp vdd vss comp_bp

* logic inputs behind the bridges
cdeclp declp 0 5f
cdecbp decbp 0 5f

.option method=gear reltol=1e-4
.ic v(declp)=0 v(xlp.decb)={vdd} v(decbp)=0 v(xbp.decb)={vdd}

.control
set num_threads=1
save i(vvdd) v(strobe) v(declp) v(decbp) v(lpp) v(lpn) v(bpp) v(bpn)
tran 1n $&tstop_m

rusage time > cpu.txt
let cpu_s = `tr -dc 0-9. < cpu.txt`
let points = length(time)
let half = vdd_m/2
let failed = 0

* strobe pin delay from the source edge
let tpin = -1
meas tran tpin when v(strobe)=$&half rise=3
if tpin < 0
  let failed = failed + 1
end
let dpin = tpin - tstart_m - 2*tper_m

* flip cycles of the offset ramps
let ta = tstart_m + ka_m*tper_m - tpre_m
let tb = tstart_m + kb_m*tper_m - tpre_m
let tc = tstart_m + kc_m*tper_m - tpre_m
let td = tstart_m + kd_m*tper_m - tpre_m
let tb3 = tb + 3*tper_m
let flip_lp_up = -1
let flip_lp_dn = -1
let flip_bp_0 = -1
let flip_bp_1 = -1
meas tran flip_lp_up when v(declp)=$&half rise=1 from=$&ta to=$&tb
meas tran flip_lp_dn when v(declp)=$&half fall=1 from=$&tb to=$&tc
meas tran flip_bp_0 when v(decbp)=$&half rise=1 from=$&ta to=$&tb
meas tran flip_bp_1 when v(decbp)=$&half rise=1 from=$&tb3 to=$&tc
if flip_lp_up < 0 | flip_lp_dn < 0 | flip_bp_0 < 0 | flip_bp_1 < 0
  let failed = failed + 1
end

* input at the strobe that decided, from the ramp
let k = floor((flip_lp_up - tstart_m)/tper_m)
let th_lp_up = -rlp_m + 2*rlp_m*(k - ka_m)/ncal_m + tpre_m*2*rlp_m/(ncal_m*tper_m)
let c2q_lp_ns = (flip_lp_up - tstart_m - k*tper_m - dpin)*1e9
let k = floor((flip_lp_dn - tstart_m)/tper_m)
let th_lp_dn = rlp_m - 2*rlp_m*(k - kb_m)/ncal_m - tpre_m*2*rlp_m/(ncal_m*tper_m)
let k = floor((flip_bp_0 - tstart_m)/tper_m)
let th_bp_0 = -vref_m - rbp_m + 2*rbp_m*(k - ka_m)/ncal_m + tpre_m*2*rbp_m/(ncal_m*tper_m)
let c2q_bp_ns = (flip_bp_0 - tstart_m - k*tper_m - dpin)*1e9
let k = floor((flip_bp_1 - tstart_m)/tper_m)
let th_bp_1 = vref_m - rbp_m + 2*rbp_m*(k - kb_m)/ncal_m + tpre_m*2*rbp_m/(ncal_m*tper_m)

let offset_lp_mv = 1e3*(th_lp_up + th_lp_dn)/2
let hyst_lp_mv = 1e3*(th_lp_up - th_lp_dn)
let offset_bp_mv = 1e3*(th_bp_1 + th_bp_0)/2
let vref_err_bp_mv = 1e3*((th_bp_1 - th_bp_0)/2 - vref_m)

* lag: flip cycle of each staircase, then the crossing at the pins in that cycle
let tc1 = tc + (ndummy_m - 0.5)*tper_m
let td1 = td + (ndummy_m - 0.5)*tper_m
let flip_lp_r = -1
let flip_lp_f = -1
let flip_bp_r = -1
let flip_bp_f = -1
meas tran flip_lp_r when v(declp)=$&half fall=1 from=$&tc1 to=$&td
meas tran flip_lp_f when v(declp)=$&half rise=1 from=$&td1
meas tran flip_bp_r when v(decbp)=$&half fall=1 from=$&tc1 to=$&td
meas tran flip_bp_f when v(decbp)=$&half rise=1 from=$&td1
if flip_lp_r < 0 | flip_lp_f < 0 | flip_bp_r < 0 | flip_bp_f < 0
  let failed = failed + 1
end

let dlp = v(lpp) - v(lpn)
let dbp = v(bpp) - v(bpn) - vref_m

let k = floor((flip_lp_r - tstart_m)/tper_m)
let t1 = tstart_m + k*tper_m - 1n
let t2 = t1 + 2n
let x_lp_r = -1
meas tran x_lp_r when dlp=0 rise=1 from=$&t1 to=$&t2
let lag_lp_r = x_lp_r - tstart_m - k*tper_m - dpin - dstep_m/2

let k = floor((flip_lp_f - tstart_m)/tper_m)
let t1 = tstart_m + k*tper_m - 1n
let t2 = t1 + 2n
let x_lp_f = -1
meas tran x_lp_f when dlp=0 fall=1 from=$&t1 to=$&t2
let lag_lp_f = x_lp_f - tstart_m - k*tper_m - dpin - dstep_m/2

let k = floor((flip_bp_r - tstart_m)/tper_m)
let t1 = tstart_m + k*tper_m - 1n
let t2 = t1 + 2n
let x_bp_r = -1
meas tran x_bp_r when dbp=0 rise=1 from=$&t1 to=$&t2
let lag_bp_r = x_bp_r - tstart_m - k*tper_m - dpin - dstep_m/2

let k = floor((flip_bp_f - tstart_m)/tper_m)
let t1 = tstart_m + k*tper_m - 1n
let t2 = t1 + 2n
let x_bp_f = -1
meas tran x_bp_f when dbp=0 fall=1 from=$&t1 to=$&t2
let lag_bp_f = x_bp_f - tstart_m - k*tper_m - dpin - dstep_m/2

if x_lp_r < 0 | x_lp_f < 0 | x_bp_r < 0 | x_bp_f < 0
  let failed = failed + 1
end

let lag_lp_ps = 1e12*(lag_lp_r + lag_lp_f)/2
let lag_bp_ps = 1e12*(lag_bp_r + lag_bp_f)/2

* supply current while both comparators decide every cycle
let idd_avg = 1
meas tran idd_avg avg i(vvdd) from=$&tc to=$&td
if idd_avg >= 0
  let failed = failed + 1
end
let idd_ua = -1e6*idd_avg

if failed > 0
  echo "error: comparators bench, a measurement failed"
  quit 1
end

print offset_lp_mv
print offset_bp_mv
print vref_err_bp_mv
print lag_lp_ps
print lag_bp_ps
print hyst_lp_mv
print c2q_lp_ns
print c2q_bp_ns
print idd_ua
print cpu_s
print points
quit 0
.endc

.end
