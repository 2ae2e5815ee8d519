* Gm-C biquad

.subckt biquad inp inn outp outn x1p x1n q0 q1 q2 q3 q4 q5 vcm vdd vss

* Gmi, input to X1
xgmi inp inn x1p x1n vcm vdd vss gm

* C1 at X1, 20.8 um plates less the area that the 8x8 um sense caps of
* Gmi, GmQ and Gm21 add to the node
xc1p x1p vss cap_cmim w=16.96u l=16.96u
xc1n x1n vss cap_cmim w=16.96u l=16.96u

* GmQ damping, output fed back on its own input
xgmq x1p x1n x1n x1p q0 q1 q2 q3 q4 q5 vcm vdd vss gmq

* Gm21, X2 back to X1 with inverted sign
xgm21 x2p x2n x1n x1p vcm vdd vss gm

* Gm12 with C2, X1 to X2
xgm12 x1p x1n x2p x2n vcm vdd vss integ

* Gmo into its diode load
xgmo x2p x2n outp outn vcm vdd vss gmo
xload outp outn x2p x2n vcm vdd vss diodeload

* wire loads, estimates until layout
cwx1p x1p vss 30f
cwx1n x1n vss 30f
cwx2p x2p vss 20f
cwx2n x2n vss 20f
cwop outp vss 10f
cwon outn vss 10f

.ends biquad
