* fo current DAC and replica

.subckt fodac fo0 fo1 fo2 fo3 fo4 fo5 ibias vcm vdd vss

* reference diode, 6 units of the DAC source
xmpd ibias ibias vdd vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u m=6

* Base of 16 LSB. The settled codes run from 10 (ff_cold with mismatch) to
* 53 (ss_hot), each 8 LSB plus half a span of about 1.5 LSB from its rail.
* A smaller base moves ss_hot toward the top rail, and a larger one costs
* supply current at full codes (2.17 mA at 16).
xmpb vcm ibias vdd vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u m=16

* Each bit steers its source either to the replica or to a dump diode, so
* a source's drain moves only by tens of mV and does not kick the ibias line.
* Both switches have one drop, and the dump diode copies the replica.
* Each inverter scales with its bit, so all switch edges have one slope and
* their coupling into vcm cancels at a major carry. The m units of one bit
* share one mismatch draw.
xms0 d0 ibias vdd vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u m=1
xmw0 vcm fb0 d0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
xmd0 dump fo0 d0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
xmip0 fb0 fo0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin0 fb0 fo0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms1 d1 ibias vdd vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u m=2
xmw1 vcm fb1 d1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
xmd1 dump fo1 d1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
xmip1 fb1 fo1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
xmin1 fb1 fo1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=2
xms2 d2 ibias vdd vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u m=4
xmw2 vcm fb2 d2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
xmd2 dump fo2 d2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
xmip2 fb2 fo2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
xmin2 fb2 fo2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=4
xms3 d3 ibias vdd vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u m=8
xmw3 vcm fb3 d3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
xmd3 dump fo3 d3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
xmip3 fb3 fo3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
xmin3 fb3 fo3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=8
xms4 d4 ibias vdd vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u m=16
xmw4 vcm fb4 d4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
xmd4 dump fo4 d4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
xmip4 fb4 fo4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
xmin4 fb4 fo4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=16
xms5 d5 ibias vdd vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u m=32
xmw5 vcm fb5 d5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=32
xmd5 dump fo5 d5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=32
xmip5 fb5 fo5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=32
xmin5 fb5 fo5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=32

* Replica of one input device. It drives vcm directly, because a filter
* between them slowed vcm settling after a code step to 1 ns per e-fold.
xmr vcm vcm vss vss sg13_lv_nmos w=5.4u l=0.5u ng=4 as=1.431p ad=1.026p ps=10.22u pd=6.92u
xmrd dump dump vss vss sg13_lv_nmos w=5.4u l=0.5u ng=4 as=1.431p ad=1.026p ps=10.22u pd=6.92u

.ends fodac
