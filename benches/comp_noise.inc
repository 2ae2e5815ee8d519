* Riofil comparators' preamp noise with the StrongARMs in reset, against a
* fixed common mode. benches/model.py supplies vcm.

.include $ROOT/benches/vref.inc

vcomp vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvcm vcm 0 {vcm}
vclk clk 0 0

* inputs at their decision points: the port output at zero, X1 at +VREF
vlpd lpd 0 dc 0 ac 1
vbpd bpd 0 dc 0 ac 1
blpp lpp 0 v = v(vcm) + 0.5*v(lpd)
blpn lpn 0 v = v(vcm) - 0.5*v(lpd)
bbpp bpp 0 v = v(vcm) + {vref/2} + 0.5*v(bpd)
bbpn bpn 0 v = v(vcm) - {vref/2} - 0.5*v(bpd)
xlp lpp lpn refp refn pol clk declp vdd 0 comp_lp
xbp bpp bpn refp refn pol clk decbp vdd 0 comp_bp

brefp refsp 0 v = v(vcm) + {vref/2}
brefn refsn 0 v = v(vcm) - {vref/2}
rrefp refsp refp 1k
rrefn refsn refn 1k
vpol polsrc 0 {vddd}
rpol polsrc pol 200
cdeclp declp 0 5f
cdecbp decbp 0 5f
.nodeset v(declp)=0 v(xlp.decb)={vdd} v(decbp)=0 v(xbp.decb)={vdd}

* Each preamp's integrated output noise, referred to its input by its gain
* at 1 MHz. The StrongARM's own noise is not in it: ngspice has no noise
* analysis of a clocked circuit.
.control
set num_threads=1
option sparse
ac lin 1 1meg 1meg
let gain_lp = mag(v(xlp.pp) - v(xlp.pn))
let gain_bp = mag(v(xbp.pp) - v(xbp.pn))
echo "preamp_gain_lp = $&gain_lp"
echo "preamp_gain_bp = $&gain_bp"
* each figure straight after its analysis, whose plot holds the total
noise v(xlp.pp, xlp.pn) vlpd dec 20 1k 1g
let noise_lp_mv = 1e3*onoise_total/ac1.gain_lp
echo "comp_noise_lp_mv = $&noise_lp_mv"
noise v(xbp.pp, xbp.pn) vbpd dec 20 1k 1g
let noise_bp_mv = 1e3*onoise_total/ac1.gain_bp
echo "comp_noise_bp_mv = $&noise_bp_mv"
.endc
