* Bench drive shared by the closed-loop decks: supplies, PRBS-7 data driver,
* strobe, Q reference and the port driver's load. Bit 0 starts at 20 ns.

.param strobe_move_ps=0
.param strobe_first = {20n + 3.33n - 25p}
.param strobe_move = {strobe_move_ps*1p}

vsupply vdd 0 {vdd}

* data driver, 2 x 50 ohm, 300 mVppd, common mode from vcm
bdrivep drivep 0 v=v(vcm)+0.075*v(datasig)
bdriven driven 0 v=v(vcm)-0.075*v(datasig)
rdrivep drivep inp 50
rdriven driven inn 50

* data pin and strobe at logic levels
bdatapin datadrv 0 v={vddd}*v(databit)
rdatapin datadrv data 50
rstrobe strobedrv strobe 50

* A strobe move builds the strobe from three copies (in place, moved late, moved early),
* picked by selectlate and selectearly. Every other run keeps the plain pulse source,
* because the selecting B-source in its place moved a seeded park at ss_cold by a q code.
.if (strobe_move_ps == 0)
vstrobe strobedrv 0 pulse(0 {vddd} {strobe_first} 50p 50p 4.95n 10n)
.else
vstrobeon strobeon 0 pulse(0 {vddd} {strobe_first} 50p 50p 4.95n 10n)
vstrobelate strobelate 0 pulse(0 {vddd} {strobe_first + strobe_move} 50p 50p 4.95n 10n)
vstrobeearly strobeearly 0 pulse(0 {vddd} {strobe_first - strobe_move} 50p 50p 4.95n 10n)
bstrobe strobedrv 0 v=v(selectlate) > {vddd/2} ? v(strobelate)
+ : (v(selectearly) > {vddd/2} ? v(strobeearly) : v(strobeon))
.endif

.include $ROOT/benches/reference.inc

* port driver input
cportp outp 0 100f
cportn outn 0 100f
