* Strobe buffer for both comparator clocks

.subckt strobebuf in out vdd vss

* input stage
* small, keeps the strobe pin load low
xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* clock driver
* fanout of about 4 into two tails, eight reset gates and the route
xn2 out mid vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=6.68u pd=4.76u
xp2 out mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.98p ad=1.52p ps=10.68u pd=8.76u

* estimated clock route to both comparators and the logic bridge
cwire out vss 15f

.ends strobebuf
