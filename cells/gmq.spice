* Damping transconductor with binary-weighted switched slices

.subckt gmq inp inn outp outn q0 q1 q2 q3 q4 q5 vcm vdd vss

* The base and every slice use one unit (0.3/1.2). Narrower units drift
* against the input finger over the corners far more than this one does.

* fixed base, five units
xmbn outn inp vss vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=5
xmbp outp inn vss vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=5

* Slices share one source switch per bit, which keeps the differential
* path at a virtual ground. Each slice also switches its share of the CMFB
* tail (0.47 of the slice, rounded to whole units, none for q0), so the load
* current follows the slice count. The m units of one bit share one mismatch
* draw.
xmq0n outn inp s0 vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xmq0p outp inn s0 vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xms0 s0 q0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
xmq1n outn inp s1 vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=2
xmq1p outp inn s1 vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=2
xmt1 cs vcm s1 vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
xms1 s1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
xmq2n outn inp s2 vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=4
xmq2p outp inn s2 vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=4
xmt2 cs vcm s2 vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=2
xms2 s2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
xmq3n outn inp s3 vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=8
xmq3p outp inn s3 vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=8
xmt3 cs vcm s3 vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=4
xms3 s3 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
xmq4n outn inp s4 vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=16
xmq4p outp inn s4 vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=16
xmt4 cs vcm s4 vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=8
xms4 s4 q4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
xmq5n outn inp s5 vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=32
xmq5p outp inn s5 vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=32
xmt5 cs vcm s5 vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=15
xms5 s5 q5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=32

* loads, 5x the CMFB diode, sized for q = 32
xmln outn pg vdd vdd sg13_lv_pmos w=3.8u l=0.18u ng=1 as=1.292p ad=1.292p ps=8.28u pd=8.28u
xmlp outp pg vdd vdd sg13_lv_pmos w=3.8u l=0.18u ng=1 as=1.292p ad=1.292p ps=8.28u pd=8.28u

* CMFB: resistive sense with bypass caps, so the sensed CM stays linear at
* full swing, and a pair against vcm. Sense caps 8x8 um as in gm.
xrsp outp cm vss rhigh w=0.5u l=55u
xrsn outn cm vss rhigh w=0.5u l=55u
xcsp outp cm cap_cmim w=8u l=8u
xcsn outn cm cap_cmim w=8u l=8u
xms vdd cm cs vss sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmref pg vcm cs vss sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmd pg pg vdd vdd sg13_lv_pmos w=0.76u l=0.18u ng=1 as=0.2584p ad=0.2584p ps=2.2u pd=2.2u

* base tail, gate at vcm as in gm
xmt cs vcm vss vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=3

.ends gmq
