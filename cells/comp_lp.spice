* Lowpass comparator, NMOS preamp into an NMOS StrongARM

.subckt comp_lp inp inn refp refn pol clk dec vdd vss

* polarity drivers
xpinvn polb pol vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpinvp polb pol vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpbufn pols polb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbufp pols polb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* preamp
* Pseudo-differential at vcm like the transconductors, so its current follows
* the replica and the fo code. It never switches, so the port output sees a
* fixed load, and the StrongARM's kick reaches it only through the preamp.
* W*L of 10 um2 for the offset.
xsgp pn inp ss vss sg13_lv_nmos w=11u l=0.9u ng=4 as=2.915p ad=2.09p ps=18.62u pd=12.52u
xsgn pp inn ss vss sg13_lv_nmos w=11u l=0.9u ng=4 as=2.915p ad=2.09p ps=18.62u pd=12.52u
* always on, so the signal pair has a source switch as the reference pairs do
xsws ss vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u

* neutralization
* Each preamp output's kick reaches the opposite input through these as it
* reaches its own input through Cgd, so the differential kick at the port output
* cancels when the StrongARM resets.
xnup inp pp cap_cmim w=1.5u l=1.5u
xnun inn pn cap_cmim w=1.5u l=1.5u

* data-signed reference
* About 1.6 mV against the sign of the new bit. The preamp delays the signal
* more than the clock path delays the StrongARM at tt, so this moves the
* sampling point about 28 ps later for both polarities and centres the lag
* over the corners. pol high puts refn on the pp side.
xrhn pp refn sh vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrhp pn refp sh vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswh sh pols vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrlp pp refp sl vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrln pn refn sl vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswl sl polb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* preamp loads
* rppd, so gm times R holds with the constant-gm bias. 0.25 V drop at code 32,
* gain about 2.6, and R times the node capacitance sets the preamp's delay.
xldp vdd pp vss rppd w=1u l=19u
xldn vdd pn vss rppd w=1u l=19u

* StrongARM
* NMOS, because the preamp outputs sit near vdd - 0.25 V at every corner. The
* pair's W*L divides its offset by the preamp gain.
xtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xina da pn tail vss sg13_lv_nmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xinb db pp tail vss sg13_lv_nmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* The cross-coupled pairs set most of the offset at minimum size, so they
* are 3/0.3 um, which costs a little regeneration speed.
xlna oa ob da vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlnb ob oa db vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlpa oa ob vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlpb ob oa vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* reset to vdd
* minimum size, they load the clock and five ns of reset is ample
xroa oa clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrob ob clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrda da clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdb db clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverters
* equal loads on both nodes whatever the latch holds
xisn set ob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xisp set ob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xirn rst oa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xirp rst oa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NOR latch
* holds dec through the reset phase
xsp1 d1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp2 dec decb d1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn1 dec rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn2 dec decb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp1 r1 set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp2 decb dec r1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn1 decb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn2 decb dec vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends comp_lp
