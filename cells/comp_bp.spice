* Bandpass comparator, StrongARM with a signal pair and a swapped reference pair

.subckt comp_bp inp inn refp refn pol clk dec vdd vss

* tail
* carries both pairs
xtail tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.98p ad=1.52p ps=10.68u pd=8.76u

* signal pair
* W*L of 8 um2 each, because every input device adds to the offset
xsigp dsp inp tail vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.48p ad=3.04p ps=21.1u pd=18.9u
xsign dsn inn tail vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.48p ad=3.04p ps=21.1u pd=18.9u

* signal cascodes
* always on, they copy the drain stack of the steered reference pair
xcsp xn vdd dsp vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.98p ad=1.52p ps=10.68u pd=8.76u
xcsn xp vdd dsn vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.98p ad=1.52p ps=10.68u pd=8.76u
* off dummies, they give the signal drains the load of the idle steering switch
xdsp xp vss dsp vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.98p ad=1.52p ps=10.68u pd=8.76u
xdsn xn vss dsn vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.98p ad=1.52p ps=10.68u pd=8.76u

* reference pair
* same size as the signal pair so the threshold is VREF
xrefn drn refn tail vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.48p ad=3.04p ps=21.1u pd=18.9u
xrefp drp refp tail vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.48p ad=3.04p ps=21.1u pd=18.9u

* reference decoupling
* About 1 pF per pin holds the reference gates against the kickback of the
* tail edge, which a plain resistive VREF source does not.
xcrefp refp vss cap_cmim w=26u l=26u
xcrefn refn vss cap_cmim w=26u l=26u

* reference steering
* The swap is made at the drains, because switched gates take the kickback
* through the switch resistance. pol high puts refn on the inp side (+VREF).
xsnn xn pols drn vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.98p ad=1.52p ps=10.68u pd=8.76u
xsnp xp polb drn vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.98p ad=1.52p ps=10.68u pd=8.76u
xspp xp pols drp vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.98p ad=1.52p ps=10.68u pd=8.76u
xspn xn polb drp vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.98p ad=1.52p ps=10.68u pd=8.76u

* polarity drivers
* Two equal inverters drive the steering gates, sized to hold them against
* the coupling from the falling drains during evaluation.
xpinvn polb pol vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpinvp polb pol vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=6.68u pd=4.76u
xpbufn pols polb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpbufp pols polb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=6.68u pd=4.76u

* regenerative latch
xlnp latn latp xn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlnn latp latn xp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlpp latn latp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlpn latp latn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset
xrlp latp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrln latn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrxp xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrxn xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffers
* equal, state-independent loads on both latch nodes, because an SR latch
* input loads the node by the state it holds and gives a sticky offset
xbpn setb latn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbpp setb latn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbnn rstb latp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbnp rstb latp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output SR latch
* NOR pair holds dec through the reset phase, minimum size
xsn1 decb setb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn2 decb dec vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp1 sp setb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp2 decb dec sp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn1 dec rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn2 dec decb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp1 rp rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp2 dec decb rp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comp_bp
