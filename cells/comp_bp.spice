* Bandpass comparator, PMOS-input StrongARM with a signal pair and a steered reference pair

.subckt comp_bp inp inn refp refn pol clk dec vdd vss

* clock inverter
* The tail is a PMOS switch, so it takes the inverted clock. The NMOS is
* the wider one because the falling clkb starts the evaluation.
xckn clkb clk vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xckp clkb clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u

* tail
* wide, so the tail rises to vdd early in the integration
xtail tail clkb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=11.64u pd=3.04u

* signal pair
* PMOS for the low common mode at X1, W*L of 8 um2 each for the offset
xsigp dsp inp tail vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=11.64u pd=3.04u
xsign dsn inn tail vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=11.64u pd=3.04u

* signal cascodes
* always on, they copy the drain stack of the steered reference pair
xcsp xn onb dsp vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
xcsn xp onb dsn vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
* off dummies, they give the signal drains the load of the idle steering switch
xdsp xp offb dsp vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
xdsn xn offb dsn vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
* Their gates get drivers equal to the polarity drivers, because the drain
* edges lift the steering gates through their driver's resistance and a gate
* on a rail would not follow and would give a VREF error.
xonn onb vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xonp onb vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xoffn offb vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoffp offb vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reference pair
* same size as the signal pair, so the threshold is VREF
xrefn drn refn tail vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=11.64u pd=3.04u
xrefp drp refp tail vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=11.64u pd=3.04u

* reference decoupling
* About 1 pF per pin holds the reference gates against the kickback of the
* tail edge, which a plain resistive VREF source does not.
xcrefp refp vss cap_cmim w=26u l=26u
xcrefn refn vss cap_cmim w=26u l=26u

* reference steering
* The swap is made at the drains, because switched gates take the kickback
* through the switch resistance. pol high puts refn on the xn side (+VREF).
* Same size as the cascodes, so both pairs see the same drain stack.
xsnn xn polb drn vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
xspp xp polb drp vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
xsnp xp pols drn vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
xspn xn pols drp vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u

* polarity drivers
* sized to hold the steering gates against the coupling from the drains
xpinvn polb pol vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpinvp polb pol vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpbufn pols polb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpbufp pols polb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* regenerative latch
* L above minimum, because their offset is divided only by the gain of the
* short integration phase
xlpn latn latp xn vdd sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
xlpp latp latn xp vdd sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
xlnn latn latp vss vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlnp latp latn vss vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset to ground
* minimum size, five ns of reset is ample
xrxn xn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrxp xp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrlatn latn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrlatp latp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output buffers
* equal, state-independent loads on both latch nodes, because an SR latch
* input loads the node by the state it holds and gives a sticky offset
xbsn setb latp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbsp setb latp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbrn rstb latn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbrp rstb latn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output SR latch
* NAND pair holds dec through the reset phase, minimum size
xsp1 dec setb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp2 dec decb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn1 dec setb sn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn2 sn decb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp1 decb rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp2 decb dec vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn1 decb rstb rn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn2 rn dec vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comp_bp
