* Constant-gm reference with start-up

.subckt bias ibias vdd vss

* Beta multiplier, K = 4. The diode PMOS of the loop is the fodac reference
* diode on ibias, so the DAC sees the multiplier current with no extra mirror.
* xm1 has the input device's L and an eighth of its width (0.675 against
* 5.4 um), and at code 32 it carries an eighth of its current (6 DAC units
* against 48), so both run at the same current density and gm tracks 1/R.
xm1 vn vn vss vss sg13_lv_nmos w=0.675u l=0.5u ng=1 as=0.2295p ad=0.2295p ps=2.03u pd=2.03u
xm2 d2 vn sr vss sg13_lv_nmos w=2.7u l=0.5u ng=4 as=0.7155p ad=0.513p ps=6.98u pd=4.22u
xrs sr vss vss rppd w=1u l=60u
xm4 vnc ibias vdd vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u m=6

* Cascodes hold the drain of xm2 near vn, so supply does not change K through
* channel-length modulation. Wide and weakly inverted to leave xm4 headroom at
* 1.08 V. Even so xm4 runs near triode at ss_cold (vsd 0.22 V), and its
* current error lowers gm*R there by about 3%.
xmc1 vnc vnc vn vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmc2 ibias vnc d2 vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* start-up: a weak pull-up holds su high until vn rises, and su pulls ibias low
xms1 su vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xms2 su vn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms3 ibias su vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends bias
