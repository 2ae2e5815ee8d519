Riofil CMFB loop gain of each biquad node, at the fo and Q code extremes
.param vdd=1.2 vddd=1.2
.csparam codehigh = {vddd}
.include $ROOT/cells/riofil.spice

* The biquad's instances as in cells/biquad.spice, with the CMFB reference of
* each node's instances fed apart. A test signal on that reference enters the
* node's loop exactly where the sensed common mode does, so the closed-loop
* response H gives the loop gain as T = H/(1 - H), other loops closed.
xbias ibias vdd 0 bias
xdac fo0 fo1 fo2 fo3 fo4 fo5 ibias vcm vdd 0 fodac
vtest1 vcmx1 vcm dc 0 ac 0
vtest2 vcmx2 vcm dc 0 ac 0
vtest3 vcmo vcm dc 0 ac 0
xgmi inp inn x1p x1n vcmx1 vdd 0 gm
xc1p x1p 0 cap_cmim w=21.5u l=21.5u
xc1n x1n 0 cap_cmim w=21.5u l=21.5u
xgmq x1p x1n x1n x1p q0 q1 q2 q3 q4 q5 vcmx1 vdd 0 gmq
xgm21 x2p x2n x1n x1p vcmx1 vdd 0 gm
xgm12 x1p x1n x2p x2n vcmx2 vdd 0 integ
xgmo x2p x2n outp outn vcmo vdd 0 gm
xro outp outn 0 rppd w=1u l=18u
cwx1p x1p 0 30f
cwx1n x1n 0 30f
cwx2p x2p 0 20f
cwx2n x2n 0 20f
cwop outp 0 10f
cwon outn 0 10f

* comparator inputs and the port driver as loads
xcomplp outp outn 0 declp vdd 0 comp_lp
xcompbp x1p x1n vrefp vrefn 0 0 decbp vdd 0 comp_bp
cportp outp 0 100f
cportn outn 0 100f

* supplies, idle data driver at vcm, Q reference
vsupply vdd 0 {vdd}
bdrivep drivep 0 v=v(vcm)
bdriven driven 0 v=v(vcm)
rdrivep drivep inp 50
rdriven driven inn 50
brefp refpdrv 0 v=v(vcm)+0.063
brefn refndrv 0 v=v(vcm)-0.063
rrefp refpdrv vrefp 1k
rrefn refndrv vrefn 1k

* code bits, altered per case
vfo0 fo0 0 0
vfo1 fo1 0 0
vfo2 fo2 0 0
vfo3 fo3 0 0
vfo4 fo4 0 0
vfo5 fo5 0 0
vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 0
vq3 q3 0 0
vq4 q4 0 0
vq5 q5 0 0

.control
set num_threads=1
let worst = 180
let high = codehigh
foreach focode 0 63
  foreach qcode 0 63
    foreach bit 0 1 2 3 4 5
      let level = high * (floor($focode / 2^$bit) - 2 * floor($focode / 2^($bit + 1)))
      alter vfo$bit dc = $&level
      let level = high * (floor($qcode / 2^$bit) - 2 * floor($qcode / 2^($bit + 1)))
      alter vq$bit dc = $&level
    end
    foreach node 1 2 3
      alter vtest1 ac = 0
      alter vtest2 ac = 0
      alter vtest3 ac = 0
      alter vtest$node ac = 1
      ac dec 40 100k 10g
      let cm = (v(x1p) + v(x1n)) / 2
      if $node = 2
        let cm = (v(x2p) + v(x2n)) / 2
      end
      if $node = 3
        let cm = (v(outp) + v(outn)) / 2
      end
      let loop = cm / (1 - cm)
      let loopmag = mag(loop)
      let loopphase = 180 / pi * cph(loop)
      meas ac crossover when loopmag = 1 fall = last
      meas ac phase find loopphase at = crossover
      let margin = 180 + phase
      echo "case: fo code $focode, q code $qcode, node $node (1 X1, 2 X2, 3 output), crossover $&crossover Hz, margin $&margin deg"
      if margin < worst
        let worst = margin
      end
      destroy
    end
  end
end
echo "pm_deg = $&worst"
.endc
.end
