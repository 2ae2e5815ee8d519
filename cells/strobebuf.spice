* Strobe buffer for both comparator clocks and the logic clock

.subckt strobebuf in out vdd vss

* input stage
* Its delay is most of the comparators' lag from the strobe pin, so it is
* sized close to the driver (a fanout near 1.3) and the pin carries the load.
xn1 mid in vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xp1 mid in vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* clock driver
* both StrongARM tails and resets, the logic and the route
xn2 out mid vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xp2 out mid vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u

* estimated clock route to both comparators and the logic bridge
cwire out vss 15f

.ends strobebuf
