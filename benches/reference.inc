* Q reference at the vrefp and vrefn pins: VREF around vcm, from 1 kOhm
.include $ROOT/benches/vref.inc
brefp refpdrv 0 v=v(vcm)+{vref/2}
brefn refndrv 0 v=v(vcm)-{vref/2}
rrefp refpdrv vrefp 1k
rrefn refndrv vrefn 1k
