* Strobe buffer for both comparator clocks and the logic clock

.subckt strobebuf in out vdd vss

* input stage
* a fanout of four into the driver, still a small load on the strobe pin
xn1 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=4.68u pd=0.76u
xp1 mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u

* clock driver
* fanout of about 3 into both comparator clock inverters, the logic and the route
xn2 out mid vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
xp2 out mid vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=11.64u pd=3.04u

* estimated clock route to both comparators and the logic bridge
cwire out vss 15f

.ends strobebuf
