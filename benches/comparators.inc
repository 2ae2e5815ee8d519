* Riofil comparators against a fixed common mode: offset, reference error, lag,
* resolution at 1 mV and kick. benches/comparators.py supplies vcm.

.include $ROOT/benches/vref.inc

* timing
* Strobe edge k is at tstart + k*tper at the source. Four phases of ncyc cycles
* follow nsettle settling cycles, and every phase change falls 3 ns before a strobe.
.param tper=10n tstart=5n tpre=3n tpol=3.33n
.param nsettle=2 ncyc=10 nalt=4
.param k1={nsettle} k2={nsettle+ncyc} k3={nsettle+2*ncyc} k4={nsettle+3*ncyc} kend={nsettle+4*ncyc}
.param kstop={kend+nalt}

* stimulus
* Every cycle crosses zero at slope through the strobe, rising or falling, on
* top of a level that a successive approximation walks to the threshold. The
* phases are rising with pol high, falling with pol low, rising with pol low and
* falling with pol high. Each level starts at the expected threshold and moves
* by step0*ratio^n after decision n, against the decision, so in ten cycles it
* reaches about +-40 mV around the start and ends on a step of 0.16 mV.
.param slope=57e6 amplp=130m ampbp=75m step0=16m ratio=0.6 tback=7.6n
.param vsnom=-2m laglp=0 lagbp=0
.param rsrc=2.3k clp=100f cx1=1p cq=1p

.func tk(k) {tstart + k*tper}
.param lp1={vsnom - slope*laglp} lp2={-vsnom + slope*laglp}
.param lp3={-vsnom - slope*laglp} lp4={vsnom + slope*laglp}
.param bp1={vref - slope*lagbp} bp2={-vref + slope*lagbp}
.param bp3={-vref - slope*lagbp} bp4={vref + slope*lagbp}
.param tb1={tk(k2) - tpre} ta2={tb1 + 0.5n}
.param tb2={tk(k3) - tpre} ta3={tb2 + 0.5n}
.param tb3={tk(k4) - tpre} ta4={tb3 + 0.5n}
.param tb4={tk(kend) - tpre}
.csparam vdd_m={vdd} vref_m={vref} tper_m={tper} tstart_m={tstart} ncyc_m={ncyc}
.csparam k1_m={k1} k2_m={k2} k3_m={k3} k4_m={k4} kend_m={kend} nalt_m={nalt} tstop_m={tk(kstop)}
.csparam slope_m={slope} step0_m={step0} ratio_m={ratio} tback_m={tback}

* supplies and the common mode of the bias and DAC at fo code 32
vcomp vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvcm vcm 0 {vcm}

* strobe pin
vstb stbsrc 0 pulse(0 {vdd} {tstart-25p} 50p 50p {tper/2-50p} {tper})
rstb stbsrc strobe 50
* estimated pad and route at the strobe pin
cstb strobe 0 50f
xbuf strobe clk vdd 0 strobebuf

* phase levels, slope sign and the fast crossing
vclp clp0 0 pwl(0 {lp1} {tb1} {lp1} {ta2} {lp2} {tb2} {lp2} {ta3} {lp3} {tb3} {lp3} {ta4} {lp4})
vcbp cbp0 0 pwl(0 {bp1} {tb1} {bp1} {ta2} {bp2} {tb2} {bp2} {ta3} {bp3} {tb3} {bp3} {ta4} {bp4})
vkph kph 0 pwl(0 {k1} {tb1} {k1} {ta2} {k2} {tb2} {k2} {ta3} {k3} {tb3} {k3} {ta4} {k4})
vsign sign 0 pwl(0 1 {tb1} 1 {ta2} -1 {tb2} -1 {ta3} 1 {tb3} 1 {ta4} -1)
* The output swings 130 mV after the sample, as the port output does. Both
* nodes hold still from the falling edge to tback, so the kick window sees
* the comparator alone.
vfastlp fastlp 0 pulse({-amplp} {amplp} {tstart - amplp/slope} {2*amplp/slope} 0.1n {tback - amplp/slope} {tper})
vfastbp fastbp 0 pulse({-ampbp} {ampbp} {tstart - ampbp/slope} {2*ampbp/slope} 0.1n {tback - ampbp/slope} {tper})

* successive approximation
* The walk integrates 1 ns windows that start 5.5 ns after each strobe, so a
* slow decision at the slow corners has settled, and it clears at every phase
* change 7 ns after a strobe. dec holds through the reset phase.
vwin win0 0 pulse(0 1 {tstart + 5.5n} 50p 50p 0.95n {tper})
vwalk walk 0 pwl(0 1 {tk(kend) - tpre} 1 {tk(kend) - tpre + 10p} 0)
bwin win 0 v = v(win0)*v(walk)
vclr clr 0 pwl(0 0 {tb1} 0 {tb1 + 10p} 1 {ta2 - 10p} 1 {ta2} 0 {tb2} 0 {tb2 + 10p} 1 {ta3 - 10p} 1 {ta3} 0
+ {tb3} 0 {tb3 + 10p} 1 {ta4 - 10p} 1 {ta4} 0)
bqlp 0 qlp i = {cq*step0/1n}*v(win)*pow({ratio}, floor((time - {tstart})/{tper}) - v(kph))*(1 - 2*v(declp)/{vdd})
+ - 0.1*v(clr)*v(qlp)
bqbp 0 qbp i = {cq*step0/1n}*v(win)*pow({ratio}, floor((time - {tstart})/{tper}) - v(kph))*(1 - 2*v(decbp)/{vdd})
+ - 0.1*v(clr)*v(qbp)
* The 1 TOhm leaks give the walk capacitors a DC path for the operating point.
cqlp qlp 0 {cq}
rqlp qlp 0 1e12
cqbp qbp 0 {cq}
rqbp qbp 0 1e12
btlp tlp 0 v = v(clp0) + v(qlp) + v(sign)*v(fastlp) + v(alt)*v(altena)
btbp tbp 0 v = v(cbp0) + v(qbp) + v(sign)*v(fastbp) + v(alt)*v(altena)

* resolution at 1 mV
* After the last phase the walk stops on the threshold, and the samples go
* alternately 1 mV above and below it, the first above.
valt alt 0 pulse(-1m 1m {tk(kend) - tpre} 10p 10p {tper - 10p} {2*tper})
valtena altena 0 pwl(0 0 {tk(kend) - tpre} 0 {tk(kend) - tpre + 10p} 1)

* lowpass outputs, Gmo load and port load
* Each source leads its target by the node time constant, so the node itself
* carries the crossing at slope. The lead is the current of a copy of the node
* capacitor, because it then follows the same integration formula as the node.
caux_lp tlp dlpamm {clp}
vdlp dlpamm 0 0
blpp lpsp 0 v = v(vcm) + 0.5*(v(tlp) + {rsrc}*i(vdlp))
blpn lpsn 0 v = v(vcm) - 0.5*(v(tlp) + {rsrc}*i(vdlp))
rlpp lpsp lpp {rsrc}
rlpn lpsn lpn {rsrc}
clpp lpp 0 {clp}
clpn lpn 0 {clp}
* the same node without a comparator, for the kick
rlppr lpsp lppr {rsrc}
rlpnr lpsn lpnr {rsrc}
clppr lppr 0 {clp}
clpnr lpnr 0 {clp}
xlp lpp lpn refp refn pol clk declp vdd 0 comp_lp

* X1 node, 1 pF with the damping conductance
caux_bp tbp dbpamm {cx1}
vdbp dbpamm 0 0
bbpp bpsp 0 v = v(vcm) + 0.5*(v(tbp) + {rsrc}*i(vdbp))
bbpn bpsn 0 v = v(vcm) - 0.5*(v(tbp) + {rsrc}*i(vdbp))
rbpp bpsp bpp {rsrc}
rbpn bpsn bpn {rsrc}
cbpp bpp 0 {cx1}
cbpn bpn 0 {cx1}
rbppr bpsp bppr {rsrc}
rbpnr bpsn bpnr {rsrc}
cbppr bppr 0 {cx1}
cbpnr bpnr 0 {cx1}
xbp bpp bpn refp refn pol clk decbp vdd 0 comp_bp

* reference, 1 kOhm divider outputs around vcm
brefp refsp 0 v = v(vcm) + {vref/2}
brefn refsn 0 v = v(vcm) - {vref/2}
rrefp refsp refp 1k
rrefn refsn refn 1k

* reference polarity, a logic output that changes one bit time ahead of a strobe
vpol polsrc 0 pwl(0 {vddd} {tk(k2)-tpol} {vddd} {tk(k2)-tpol+100p} 0
+ {tk(k4)-tpol} 0 {tk(k4)-tpol+100p} {vddd})
rpol polsrc pol 200

* logic inputs behind the bridges
cdeclp declp 0 5f
cdecbp decbp 0 5f

.option method=gear reltol=1e-4
.ic v(declp)=0 v(xlp.decb)={vdd} v(decbp)=0 v(xbp.decb)={vdd}

.control
set num_threads=1
save i(vcomp) v(strobe) v(declp) v(decbp) v(lpp) v(lpn) v(bpp) v(bpn) v(vcm) v(qlp) v(qbp)
save v(lppr) v(lpnr) v(bppr) v(bpnr)
tran 0.1n $&tstop_m 0 0.2n

rusage time > cpu.txt
let cpu_s = `tr -dc 0-9. < cpu.txt`
let points = length(time)
let half = vdd_m/2
let failed = 0
let dlp = v(lpp) - v(lpn)
let dbp = v(bpp) - v(bpn)
let klp = dlp - v(lppr) + v(lpnr)
let kbp = dbp - v(bppr) + v(bpnr)

* strobe pin delay from the source edge
let tpin = -1
meas tran tpin when v(strobe)=$&half rise=3 > /dev/null
if tpin < 0
  echo "error: no strobe edge at the pin"
  let failed = failed + 1
end
let dpin = tpin - tstart_m - 2*tper_m

* vcm at the end of settling
let vcm_v = -1
let t1 = tstart_m + k1_m*tper_m
meas tran vcm_v find v(vcm) at=$&t1 > /dev/null
if vcm_v < 0
  echo "error: no common mode"
  let failed = failed + 1
end

* Threshold of each phase
* The node input at the last strobe of a phase, corrected by the last step of
* the walk. A level within one step of the end of its reach means the threshold
* is outside it.
let th_lp = vector(4)
let th_bp = vector(4)
let kp = vector(5)
let kp[0] = k1_m
let kp[1] = k2_m
let kp[2] = k3_m
let kp[3] = k4_m
let kp[4] = k4_m + ncyc_m
let reach = step0_m*(1 - ratio_m^ncyc_m)/(1 - ratio_m) - step0_m*ratio_m^(ncyc_m - 1)
let ph = 0
while ph < 4
  let tnow = tstart_m + (kp[ph+1] - 1)*tper_m + dpin
  let tend = tstart_m + kp[ph+1]*tper_m - 3.05n
  let cmp = 0
  while cmp < 2
    let qend = -9
    let qnow = -9
    let vnow = -9
    if cmp = 0
      meas tran qend find v(qlp) at=$&tend > /dev/null
      meas tran qnow find v(qlp) at=$&tnow > /dev/null
      meas tran vnow find dlp at=$&tnow > /dev/null
      let th_lp[ph] = vnow + qend - qnow
    else
      meas tran qend find v(qbp) at=$&tend > /dev/null
      meas tran qnow find v(qbp) at=$&tnow > /dev/null
      meas tran vnow find dbp at=$&tnow > /dev/null
      let th_bp[ph] = vnow + qend - qnow
    end
    if qend < -1 | qnow < -1 | vnow < -1
      echo "error: no level at the end of a phase, comparator $&cmp phase $&ph"
      let failed = failed + 1
    end
    if abs(qend) > reach
      echo "error: threshold outside the walk, comparator $&cmp phase $&ph"
      let failed = failed + 1
    end
    let cmp = cmp + 1
  end
  let ph = ph + 1
end

* clock to output at the first flip of each comparator
let ta = tstart_m + k1_m*tper_m - 3n
let tb = tstart_m + k2_m*tper_m - 3n
let c2q = vector(2)
let cmp = 0
while cmp < 2
  let tf = -1
  if cmp = 0
    meas tran tf when v(declp)=$&half cross=1 from=$&ta to=$&tb > /dev/null
  else
    meas tran tf when v(decbp)=$&half cross=1 from=$&ta to=$&tb > /dev/null
  end
  if tf < 0
    echo "error: no decision flips, comparator $&cmp"
    let failed = failed + 1
  end
  let k = floor((tf - tstart_m)/tper_m)
  let c2q[cmp] = tf - tstart_m - k*tper_m - dpin
  let cmp = cmp + 1
end

* Figures
* With T the static threshold and L the lag from the pin, the four phases give
* T(pol) - slope*L for rising and T(pol) + slope*L for falling crossings.
let offset_lp_mv = 1e3*mean(th_lp)
let vs_lp_mv = 1e3*(th_lp[0] + th_lp[3] - th_lp[1] - th_lp[2])/4
let lag_lp_raw_ps = 1e12*(th_lp[1] + th_lp[3] - th_lp[0] - th_lp[2])/(4*slope_m)
let lag_lp_ps = 1e12*(th_lp[1] - th_lp[0])/(2*slope_m)
let offset_bp_mv = 1e3*mean(th_bp)
let vref_err_bp_mv = 1e3*(th_bp[0] + th_bp[3] - th_bp[1] - th_bp[2])/4 - 1e3*$&vref_m
let lag_bp_ps = 1e12*(th_bp[1] + th_bp[3] - th_bp[0] - th_bp[2])/(4*slope_m)
let c2q_lp_ns = 1e9*c2q[0]
let c2q_bp_ns = 1e9*c2q[1]
let dpin_ps = 1e12*dpin
let vcm_mv = 1e3*vcm_v

* Resolution at 1 mV
* Every alternating sample must hold its own decision at the falling strobe
* edge, and from the second one on it must flip. The clock to output is the
* worst over those flips. The first sample follows the walk's last decision,
* so it is not timed.
let alt_errors = 0*vector(2)
let c2q1 = 0*vector(2)
let j = 0
while j < nalt_m
  let trise = tstart_m + (kend_m + j)*tper_m + dpin
  let tfall = trise + 4.9n
  let want = 1 - (j - 2*floor(j/2))
  let cmp = 0
  while cmp < 2
    let dnow = -1
    let tf = -1
    if cmp = 0
      meas tran dnow find v(declp) at=$&tfall > /dev/null
    else
      meas tran dnow find v(decbp) at=$&tfall > /dev/null
    end
    if j > 0
      if cmp = 0
        meas tran tf when v(declp)=$&half cross=1 from=$&trise to=$&tfall > /dev/null
      else
        meas tran tf when v(decbp)=$&half cross=1 from=$&trise to=$&tfall > /dev/null
      end
    end
    if dnow < -0.5
      echo "error: no decision at an alternating sample, comparator $&cmp"
      let failed = failed + 1
    end
    let got = 0
    if dnow > half
      let got = 1
    end
    if abs(got - want) > 0.5
      let alt_errors[cmp] = alt_errors[cmp] + 1
    end
    if j > 0
      if tf < 0
        let alt_errors[cmp] = alt_errors[cmp] + 1
      else
        if tf - trise > c2q1[cmp]
          let c2q1[cmp] = tf - trise
        end
      end
    end
    let cmp = cmp + 1
  end
  let j = j + 1
end

* Kick
* Largest move of each node against its copy without a comparator within
* 0.5 ns after each clock edge, over the first two phases, where the data bit
* has the sign of the crossing as in the loop.
let kick = 0*vector(2)
let kk = k1_m
while kk < k3_m
  let edge = 0
  while edge < 2
    let t0 = tstart_m + kk*tper_m + dpin + edge*4.95n
    let cmp = 0
    while cmp < 2
      let t1 = t0 + 0.5n
      let v0 = -9
      let vmax = -9
      let vmin = 9
      if cmp = 0
        meas tran v0 find klp at=$&t0 > /dev/null
        meas tran vmax max klp from=$&t0 to=$&t1 > /dev/null
        meas tran vmin min klp from=$&t0 to=$&t1 > /dev/null
      else
        meas tran v0 find kbp at=$&t0 > /dev/null
        meas tran vmax max kbp from=$&t0 to=$&t1 > /dev/null
        meas tran vmin min kbp from=$&t0 to=$&t1 > /dev/null
      end
      if v0 < -1 | vmax < -1 | vmin > 1
        echo "error: no kick window, comparator $&cmp"
        let failed = failed + 1
      end
      if vmax - v0 > kick[cmp]
        let kick[cmp] = vmax - v0
      end
      if v0 - vmin > kick[cmp]
        let kick[cmp] = v0 - vmin
      end
      let cmp = cmp + 1
    end
    let edge = edge + 1
  end
  let kk = kk + 1
end
let kick_lp_mv = 1e3*kick[0]
let kick_bp_mv = 1e3*kick[1]
let c2q_1mv_lp_ns = 1e9*c2q1[0]
let c2q_1mv_bp_ns = 1e9*c2q1[1]
let alt_errors_lp = alt_errors[0]
let alt_errors_bp = alt_errors[1]

* comparator and strobe buffer supply current
let idd_avg = 1
let t1 = tstart_m + k1_m*tper_m - 3n
let t2 = tstart_m + (k4_m + ncyc_m)*tper_m - 3n
meas tran idd_avg avg i(vcomp) from=$&t1 to=$&t2 > /dev/null
if idd_avg >= 0
  echo "error: no comparator supply current"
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
print lag_lp_raw_ps
print lag_bp_ps
print vs_lp_mv
print c2q_lp_ns
print c2q_bp_ns
print c2q_1mv_lp_ns
print c2q_1mv_bp_ns
print alt_errors_lp
print alt_errors_bp
print kick_lp_mv
print kick_bp_mv
print dpin_ps
print vcm_mv
print idd_ua
print cpu_s
print points
if alt_errors_lp > 0 | alt_errors_bp > 0
  echo "error: a comparator lost or repeated a decision at 1 mV"
  quit 1
end
quit 0
.endc

.end
