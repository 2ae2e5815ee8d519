* fo current DAC, replica and vcm filter

.subckt fodac fo0 fo1 fo2 fo3 fo4 fo5 ibias vcm vdd vss

* reference diode, 6 units of the DAC source
xmpd ibias ibias vdd vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u m=6

* base of 17 LSB
xmp17 rep ibias vdd vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u m=17

* Bits switch at the drain, so the source gates never see a step. The m units
* of one bit share one mismatch draw.
xms0 d0 ibias vdd vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u m=1
xmw0 rep fb0 d0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
xmip0 fb0 fo0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin0 fb0 fo0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms1 d1 ibias vdd vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u m=2
xmw1 rep fb1 d1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
xmip1 fb1 fo1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin1 fb1 fo1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms2 d2 ibias vdd vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u m=4
xmw2 rep fb2 d2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
xmip2 fb2 fo2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin2 fb2 fo2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms3 d3 ibias vdd vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u m=8
xmw3 rep fb3 d3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
xmip3 fb3 fo3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin3 fb3 fo3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms4 d4 ibias vdd vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u m=16
xmw4 rep fb4 d4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
xmip4 fb4 fo4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin4 fb4 fo4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms5 d5 ibias vdd vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u m=32
xmw5 rep fb5 d5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=32
xmip5 fb5 fo5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin5 fb5 fo5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* replica of one input device
xmr rep rep vss vss sg13_lv_nmos w=5.4u l=0.5u ng=4 as=1.431p ad=1.026p ps=10.22u pd=6.92u

* vcm filter
xrf rep vcm vss rppd w=0.5u l=2u
xcf vcm vss cap_cmim w=5u l=5u

.ends fodac
