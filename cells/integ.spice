* Integrator core: gm with its two integrating capacitors

.subckt integ inp inn outp outn vcm vdd vss

xgm inp inn outp outn vcm vdd vss gm

* one capacitor per side to vss, so each side also sets the CM pole
* 20 um less the area that gm's 8x8 um sense caps add to the node, so the
* node keeps the capacitance that, with the DAC base of 16, puts the settled
* fo codes at 9 (ff_cold, mismatch seed 1) to 53 (ss_hot).
xcp outp vss cap_cmim w=18.75u l=18.75u
xcn outn vss cap_cmim w=18.75u l=18.75u

* Weak bleeders pull the outputs down when the loads are off. Without them the
* CM loop through X1 and X2 has a second state with X2 high and X1 low.
xmbp outp vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmbn outn vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends integ
