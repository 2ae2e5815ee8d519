* Pseudo-differential transconductor with proportional CMFB

.subckt gm inp inn outp outn vcm vdd vss

* input pair, gm/ID 10.5, 45 uA at code 32, each finger a copy of the replica finger
xmin outn inp vss vss sg13_lv_nmos w=5.4u l=0.5u ng=4 as=1.431p ad=1.026p ps=10.22u pd=6.92u
xmip outp inn vss vss sg13_lv_nmos w=5.4u l=0.5u ng=4 as=1.431p ad=1.026p ps=10.22u pd=6.92u

* loads, gm/ID 8, 5x the CMFB diode; short L keeps the mirror pole high
xmln outn pg vdd vdd sg13_lv_pmos w=3.7u l=0.18u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u
xmlp outp pg vdd vdd sg13_lv_pmos w=3.7u l=0.18u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u

* CMFB: resistive sense with bypass caps, so the sensed CM stays linear at
* full swing, and a pair against vcm. The pair is short (W/L 36, weak
* inversion) because its capacitance sets the pole at cs.
* Near the CM loops' crossover the sensed CM is the divider of the sense caps
* against the pair's gate. At 4x4 um that divider took a quarter of X2's loop
* gain there and left 44 deg of margin, so the caps are 8x8 um, and C1 and C2
* give their area back. Gmo keeps the first sizes (gmo).
* The pair's offset moves the node CM and with it X2's DC loop gain, which
* its margin follows. At 8.4 um a mismatch seed took X2 from 57 to 47 deg
* (ss_cold), so the pair is 12.6 um wide.
xrsp outp cm vss rhigh w=0.5u l=55u
xrsn outn cm vss rhigh w=0.5u l=55u
xcsp outp cm cap_cmim w=8u l=8u
xcsn outn cm cap_cmim w=8u l=8u
xms vdd cm cs vss sg13_lv_nmos w=12.6u l=0.35u ng=1 as=4.284p ad=4.284p ps=25.88u pd=25.88u
xmref pg vcm cs vss sg13_lv_nmos w=12.6u l=0.35u ng=1 as=4.284p ad=4.284p ps=25.88u pd=25.88u
xmd pg pg vdd vdd sg13_lv_pmos w=0.74u l=0.18u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

* CMFB tail, 18 uA at code 32, gate at vcm so it follows the fo code with the
* input devices. Its vds is 15 to 60 mV short of vdsat, which costs some CMFB
* gain but leaves Gcm near 0.9 gm.
xmt cs vcm vss vss sg13_lv_nmos w=2.55u l=0.5u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u

.ends gm
