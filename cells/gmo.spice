* Output transconductor, gm with the port's sense capacitors

.subckt gmo inp inn outp outn vcm vdd vss

* input pair, gm/ID 10.5, 45 uA at code 32, each finger a copy of the replica finger
xmin outn inp vss vss sg13_lv_nmos w=5.4u l=0.5u ng=4 as=1.431p ad=1.026p ps=10.22u pd=6.92u
xmip outp inn vss vss sg13_lv_nmos w=5.4u l=0.5u ng=4 as=1.431p ad=1.026p ps=10.22u pd=6.92u

* loads, gm/ID 8, 5x the CMFB diode; short L keeps the mirror pole high
xmln outn pg vdd vdd sg13_lv_pmos w=3.7u l=0.18u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u
xmlp outp pg vdd vdd sg13_lv_pmos w=3.7u l=0.18u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u

* CMFB with gm's first sizes, 4x4 um sense caps and an 8.4/0.35 um pair.
* Larger sense caps would load the port node, which has no capacitor to give
* their area back. The diode load holds the output CM, and this loop's
* margin does not depend on the pair's offset.
xrsp outp cm vss rhigh w=0.5u l=55u
xrsn outn cm vss rhigh w=0.5u l=55u
xcsp outp cm cap_cmim w=4u l=4u
xcsn outn cm cap_cmim w=4u l=4u
xms vdd cm cs vss sg13_lv_nmos w=8.4u l=0.35u ng=1 as=2.856p ad=2.856p ps=17.48u pd=17.48u
xmref pg vcm cs vss sg13_lv_nmos w=8.4u l=0.35u ng=1 as=2.856p ad=2.856p ps=17.48u pd=17.48u
xmd pg pg vdd vdd sg13_lv_pmos w=0.74u l=0.18u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

* CMFB tail, 18 uA at code 32, gate at vcm so it follows the fo code with the
* input devices. Its vds is 15 to 60 mV short of vdsat, which costs some CMFB
* gain but leaves Gcm near 0.9 gm.
xmt cs vcm vss vss sg13_lv_nmos w=2.55u l=0.5u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u

.ends gmo
