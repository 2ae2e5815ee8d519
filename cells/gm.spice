* Pseudo-differential transconductor with proportional CMFB

.subckt gm inp inn outp outn vcm vdd vss

* input pair, gm/ID 10.5, 45 uA at code 32, each finger a copy of the replica finger
xmin outn inp vss vss sg13_lv_nmos w=5.4u l=0.5u ng=4 as=1.431p ad=1.026p ps=10.22u pd=6.92u
xmip outp inn vss vss sg13_lv_nmos w=5.4u l=0.5u ng=4 as=1.431p ad=1.026p ps=10.22u pd=6.92u

* loads, gm/ID 8, 5x the CMFB diode; short L keeps the mirror pole high
xmln outn pg vdd vdd sg13_lv_pmos w=3.7u l=0.18u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u
xmlp outp pg vdd vdd sg13_lv_pmos w=3.7u l=0.18u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u

* CMFB: resistive sense with bypass caps, so the sensed CM stays linear at
* full swing, and a pair at gm/ID 22.5 against vcm. Low vgs leaves the tail
* its vds at 1.08 V.
xrsp outp cm vss rhigh w=0.5u l=55u
xrsn outn cm vss rhigh w=0.5u l=55u
xcsp outp cm cap_cmim w=4u l=4u
xcsn outn cm cap_cmim w=4u l=4u
xms vdd cm cs vss sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmref pg vcm cs vss sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmd pg pg vdd vdd sg13_lv_pmos w=0.74u l=0.18u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

* CMFB tail, 18 uA, follows the fo code through vcm. Its gate is low-passed
* (about 1 MOhm and the gate and resistor capacitance) so that a test signal on
* vcm reaches the loop mostly through the reference gate.
xmt cs tg vss vss sg13_lv_nmos w=2.55u l=0.5u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u
xrt vcm tg vss rhigh w=0.5u l=370u

.ends gm
