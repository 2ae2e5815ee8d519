* Riofil comparators' thresholds after a high and after a low decision, with
* pol held high, against a fixed common mode. benches/model.py supplies vcm.

.include $ROOT/benches/vref.inc

* timing
* Strobe edge k is at tstart + k*tper at the source. After nsettle cycles,
* each phase alternates a setting sample and a test sample ncyc times: high
* setting samples in the first phase, low ones in the second.
.param tper=10n tstart=5n tpre=3n
.param nsettle=2 ncyc=10
.param k1={nsettle} k2={nsettle+2*ncyc} kend={nsettle+4*ncyc}

* The setting samples sit beyond the test level's reach (about 38 mV) on their side.
* Each test level starts at the expected threshold and moves by
* step0*ratio^n after test decision n, against the decision.
.param slope=57e6 step0=16m ratio=0.6 sset=60m
.param rsrc=2.3k clp=100f cx1=1p cq=1p

.func tk(k) {tstart + k*tper}
.param tb1={tk(k2) - tpre} ta2={tb1 + 0.5n}
.csparam vdd_m={vdd} vref_m={vref} tper_m={tper} tstart_m={tstart} ncyc_m={ncyc}
.csparam k1_m={k1} k2_m={k2} kend_m={kend} tstop_m={tk(kend + 1)}
.csparam step0_m={step0} ratio_m={ratio}

* supplies and the common mode of the bias and DAC at the bench's fo code
vcomp vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvcm vcm 0 {vcm}

* strobe pin, as in the comparators bench
vstb stbsrc 0 pulse(0 {vdd} {tstart-25p} 50p 50p {tper/2-50p} {tper})
rstb stbsrc strobe 50
cstb strobe 0 50f
xbuf strobe clk vdd 0 strobebuf

* setting samples and the phase
vset isset 0 pulse(0 1 {tk(k1) - tpre} 10p 10p {tper - 10p} {2*tper})
vside side 0 pwl(0 1 {tb1} 1 {ta2} -1)
vkph kph 0 pwl(0 {k1} {tb1} {k1} {ta2} {k2})

* successive approximation on the test samples only
vwin win0 0 pulse(0 1 {tk(k1 + 1) + 5.5n} 50p 50p 0.95n {2*tper})
vclr clr 0 pwl(0 0 {tb1} 0 {tb1 + 10p} 1 {ta2 - 10p} 1 {ta2} 0)
bqlp 0 qlp i = {cq*step0/1n}*v(win0)*pow({ratio}, floor((time - {tstart} - v(kph)*{tper})/{2*tper}))
+ *(1 - 2*v(declp)/{vdd}) - 0.1*v(clr)*v(qlp)
bqbp 0 qbp i = {cq*step0/1n}*v(win0)*pow({ratio}, floor((time - {tstart} - v(kph)*{tper})/{2*tper}))
+ *(1 - 2*v(decbp)/{vdd}) - 0.1*v(clr)*v(qbp)
* The 1 TOhm leaks give the walk capacitors a DC path for the operating point.
cqlp qlp 0 {cq}
rqlp qlp 0 1e12
cqbp qbp 0 {cq}
rqbp qbp 0 1e12
btlp tlp 0 v = v(isset)*v(side)*{sset} + (1 - v(isset))*v(qlp)
btbp tbp 0 v = {vref} + v(isset)*v(side)*{sset} + (1 - v(isset))*v(qbp)

* comparator inputs
* Each source leads its target by the node time constant, so the node itself
* carries the level at the strobe.
caux_lp tlp dlpamm {clp}
vdlp dlpamm 0 0
blpp lpsp 0 v = v(vcm) + 0.5*(v(tlp) + {rsrc}*i(vdlp))
blpn lpsn 0 v = v(vcm) - 0.5*(v(tlp) + {rsrc}*i(vdlp))
rlpp lpsp lpp {rsrc}
rlpn lpsn lpn {rsrc}
clpp lpp 0 {clp}
clpn lpn 0 {clp}
xlp lpp lpn refp refn pol clk declp vdd 0 comp_lp

caux_bp tbp dbpamm {cx1}
vdbp dbpamm 0 0
bbpp bpsp 0 v = v(vcm) + 0.5*(v(tbp) + {rsrc}*i(vdbp))
bbpn bpsn 0 v = v(vcm) - 0.5*(v(tbp) + {rsrc}*i(vdbp))
rbpp bpsp bpp {rsrc}
rbpn bpsn bpn {rsrc}
cbpp bpp 0 {cx1}
cbpn bpn 0 {cx1}
xbp bpp bpn refp refn pol clk decbp vdd 0 comp_bp

* reference, 1 kOhm divider outputs around vcm, and pol held high
brefp refsp 0 v = v(vcm) + {vref/2}
brefn refsn 0 v = v(vcm) - {vref/2}
rrefp refsp refp 1k
rrefn refsn refn 1k
vpol polsrc 0 {vddd}
rpol polsrc pol 200

* logic inputs behind the bridges
cdeclp declp 0 5f
cdecbp decbp 0 5f

.option method=gear reltol=1e-4
.ic v(declp)=0 v(xlp.decb)={vdd} v(decbp)=0 v(xbp.decb)={vdd}

.control
set num_threads=1
save v(strobe) v(declp) v(decbp) v(lpp) v(lpn) v(bpp) v(bpn) v(qlp) v(qbp)
tran 0.1n $&tstop_m 0 0.2n

let half = vdd_m/2
let failed = 0
let dlp = v(lpp) - v(lpn)
let dbp = v(bpp) - v(bpn)

* strobe pin delay from the source edge
let tpin = -1
meas tran tpin when v(strobe)=$&half rise=3 > /dev/null
if tpin < 0
  echo "error: no strobe edge at the pin"
  let failed = failed + 1
end
let dpin = tpin - tstart_m - 2*tper_m

* Threshold of each phase and comparator
* The node level at the last test strobe, corrected by the walk's last step.
* Every setting sample must have decided on its own side.
let th = vector(4)
let reach = step0_m*(1 - ratio_m^ncyc_m)/(1 - ratio_m) - step0_m*ratio_m^(ncyc_m - 1)
let ph = 0
while ph < 2
  let kfirst = k1_m + ph*2*ncyc_m
  let want = 0
  if ph = 0
    let want = 1
  end
  let tnow = tstart_m + (kfirst + 2*ncyc_m - 1)*tper_m + dpin
  let tend = tstart_m + (kfirst + 2*ncyc_m)*tper_m - 3.05n
  let cmp = 0
  while cmp < 2
    let qend = -9
    let qnow = -9
    let vnow = -9
    if cmp = 0
      meas tran qend find v(qlp) at=$&tend > /dev/null
      meas tran qnow find v(qlp) at=$&tnow > /dev/null
      meas tran vnow find dlp at=$&tnow > /dev/null
    else
      meas tran qend find v(qbp) at=$&tend > /dev/null
      meas tran qnow find v(qbp) at=$&tnow > /dev/null
      meas tran vnow find dbp at=$&tnow > /dev/null
    end
    if qend < -1 | qnow < -1 | vnow < -1
      echo "error: no level at the end of a phase, comparator $&cmp phase $&ph"
      let failed = failed + 1
    end
    if abs(qend) > reach
      echo "error: threshold outside the walk, comparator $&cmp phase $&ph"
      let failed = failed + 1
    end
    let th[2*ph + cmp] = vnow + qend - qnow
    let j = 0
    while j < ncyc_m
      let tset = tstart_m + (kfirst + 2*j)*tper_m + dpin + 4.9n
      let dnow = -1
      if cmp = 0
        meas tran dnow find v(declp) at=$&tset > /dev/null
      else
        meas tran dnow find v(decbp) at=$&tset > /dev/null
      end
      let got = 0
      if dnow > half
        let got = 1
      end
      if abs(got - want) > 0.5
        echo "error: a setting sample decided against its side, comparator $&cmp phase $&ph"
        let failed = failed + 1
      end
      let j = j + 1
    end
    let cmp = cmp + 1
  end
  let ph = ph + 1
end

* Figures
* Memory is positive when a decision is easier to repeat than to reverse.
let after_high_lp_mv = 1e3*th[0]
let after_low_lp_mv = 1e3*th[2]
let after_high_bp_mv = 1e3*(th[1] - vref_m)
let after_low_bp_mv = 1e3*(th[3] - vref_m)
let memory_lp_mv = (after_low_lp_mv - after_high_lp_mv)/2
let memory_bp_mv = (after_low_bp_mv - after_high_bp_mv)/2
if failed > 0
  echo "error: $&failed failed measurements"
else
  echo "after_high_lp_mv = $&after_high_lp_mv"
  echo "after_low_lp_mv = $&after_low_lp_mv"
  echo "after_high_bp_mv = $&after_high_bp_mv"
  echo "after_low_bp_mv = $&after_low_bp_mv"
  echo "memory_lp_mv = $&memory_lp_mv"
  echo "memory_bp_mv = $&memory_bp_mv"
end
.endc
