* Lowpass comparator, PMOS-input StrongARM with a data-signed reference pair

.subckt comp_lp inp inn refp refn pol clk dec vdd vss

* clock inverter
* The tail is a PMOS switch, so it takes the inverted clock. The NMOS is
* the wider one because the falling clkb starts the evaluation.
xckn clkb clk vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xckp clkb clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u

* tail
* wide, so the tail rises to vdd early in the integration
xtail tail clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u

* sampling switches
* The input is held on the gates of the input pair from the falling clkb on,
* so the sampling instant is set by the clock path and not by the integration,
* which slows down threefold at the slow corners with the low common mode.
* They are wide because at ss_cold vdd - vcm leaves them little overdrive, and
* a slow track would move the sampling instant early.
xsmp inp clkb gp vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=12.4u pd=3.8u
xsmn inn clkb gn vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=12.4u pd=3.8u

* input pair
* PMOS, because the input common mode sits at the replica's gate voltage
* (0.40 to 0.55 V). Their gate capacitance is the hold capacitor.
xinp xn gp tail vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=11.64u pd=3.04u
xinn xp gn tail vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=11.64u pd=3.04u

* reference pair
* Its size against the input pair sets the data-signed threshold, a small
* fraction of VREF that cancels the sampling lag for both polarities alike.
xrefn drn refn tail vdd sg13_lv_pmos w=0.3u l=0.7u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrefp drp refp tail vdd sg13_lv_pmos w=0.3u l=0.7u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reference steering
* pol high routes refn to the xn side, so the threshold is positive. Minimum
* size, they carry only the reference current.
xsnn xn polb drn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xspp xp polb drp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsnp xp pols drn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xspn xn pols drp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* polarity drivers
* sized to hold the steering gates against the coupling from the drains
xpinvn polb pol vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpinvp polb pol vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbufn pols polb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpbufp pols polb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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

.ends comp_lp
