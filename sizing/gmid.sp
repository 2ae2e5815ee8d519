* sg13_lv gm/ID tables at the typical corner
* ngspice -b -D outdir=build/sizing sizing/gmid.sp (outdir defaults to build/sizing)
* One file per polarity and length (n050 is NMOS, L = 0.5 um), w = 1 um, |vds| = 0.6 V.
* wrdata writes (vgs, value) pairs: vgs id vgs gm vgs gds vgs cgg.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

vgs g 0 0.6
vdsn dn 0 0.6
vdsp dp 0 -0.6
egp gp 0 g 0 -1

* w = 1 um, ng = 1, so as = ad = w*0.34u and ps = pd = 2*(w+0.34u)
xn013 dn g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn018 dn g 0 0 sg13_lv_nmos w=1u l=0.18u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn026 dn g 0 0 sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn035 dn g 0 0 sg13_lv_nmos w=1u l=0.35u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn050 dn g 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn100 dn g 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn120 dn g 0 0 sg13_lv_nmos w=1u l=1.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn200 dn g 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp013 dp gp 0 0 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp018 dp gp 0 0 sg13_lv_pmos w=1u l=0.18u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp026 dp gp 0 0 sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp050 dp gp 0 0 sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp100 dp gp 0 0 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp200 dp gp 0 0 sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
if $?outdir
else
  set outdir = build/sizing
end
shell mkdir -p $outdir

foreach dev n013 n018 n026 n035 n050 n100 n120 n200
  save @n.x{$dev}.nsg13_lv_nmos[ids] @n.x{$dev}.nsg13_lv_nmos[gm] @n.x{$dev}.nsg13_lv_nmos[gds] @n.x{$dev}.nsg13_lv_nmos[cgg]
end
foreach dev p013 p018 p026 p050 p100 p200
  save @n.x{$dev}.nsg13_lv_pmos[ids] @n.x{$dev}.nsg13_lv_pmos[gm] @n.x{$dev}.nsg13_lv_pmos[gds] @n.x{$dev}.nsg13_lv_pmos[cgg]
end
dc vgs 0.1 1.2 0.01

foreach dev n013 n018 n026 n035 n050 n100 n120 n200
  let id = abs(@n.x{$dev}.nsg13_lv_nmos[ids])
  let gm = abs(@n.x{$dev}.nsg13_lv_nmos[gm])
  let gds = abs(@n.x{$dev}.nsg13_lv_nmos[gds])
  let cgg = abs(@n.x{$dev}.nsg13_lv_nmos[cgg])
  wrdata $outdir/{$dev}.dat id gm gds cgg
end
foreach dev p013 p018 p026 p050 p100 p200
  let id = abs(@n.x{$dev}.nsg13_lv_pmos[ids])
  let gm = abs(@n.x{$dev}.nsg13_lv_pmos[gm])
  let gds = abs(@n.x{$dev}.nsg13_lv_pmos[gds])
  let cgg = abs(@n.x{$dev}.nsg13_lv_pmos[cgg])
  wrdata $outdir/{$dev}.dat id gm gds cgg
end
.endc
.end
