* Diode load of the output transconductor Gmo

.subckt diodeload outp outn inp inn vcm vdd vss

* Diodes, three fingers of gm's input device at its current density, so the
* output stage's gain stays between 1.0 and 1.31 over every code and corner.
xmdp outp outp vss vss sg13_lv_nmos w=4.05u l=0.5u ng=3 as=0.972p ad=0.972p ps=6.84u pd=6.84u
xmdn outn outn vss vss sg13_lv_nmos w=4.05u l=0.5u ng=3 as=0.972p ad=0.972p ps=6.84u pd=6.84u

* The sources copy Gmo's input devices, less a replica, so they deliver the
* even-order current that Gmo and the diodes draw. Sources that did not
* follow it let the output common mode move at twice the signal frequency,
* which bends the diodes' gain (-30 dBc at 10 MHz, tt). The diodes also hold
* the output common mode, so Gmo's CMFB keeps a loop gain near 1 and trims.
xmfp pg inp vss vss sg13_lv_nmos w=5.4u l=0.5u ng=4 as=1.431p ad=1.026p ps=10.22u pd=6.92u
xmfn pg inn vss vss sg13_lv_nmos w=5.4u l=0.5u ng=4 as=1.431p ad=1.026p ps=10.22u pd=6.92u

* replica, five fingers, leaves the diodes' three at pg
xmr pr vcm vss vss sg13_lv_nmos w=6.75u l=0.5u ng=5 as=1.485p ad=1.485p ps=10.3u pd=10.3u
xmpr pr pr vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xmpf pg pr vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u

* mirror diode and sources, one size, 2 um fingers as in the replica's mirror
xmpd pg pg vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xmlp outp pg vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xmln outn pg vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u

.ends diodeload
