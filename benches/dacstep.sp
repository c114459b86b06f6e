SAR DAC step settling

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* references
.include references.inc

* DAC rig, one weight and one direction every 18 ns from 30 ns
.include dacrig.inc

* Unit capacitor alone, for its value at this corner
vunit unit 0 pwl(0 0 354n 35.4)
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* At tt, reltol 1e-3 with steps up to 50 ps moved the slowest step by under 0.1% against 1e-4 and 10 ps
.options reltol=1e-3
.tran 10p 354n 0 50p
.save v(topp) v(topn) v(vdd) i(vunit)
.save v(xdp256.vg) v(xdp256.vgb) v(xdp256.dng) v(xdp256.upgb) v(xdn256.vg) v(xdn256.vgb) v(xdn256.dng) v(xdn256.upgb)
.save v(bp8) v(bn8) v(vcm) v(vrefn) v(vrefp) i(lrefp) i(lrefn) i(lvcm)
.save v(p256) v(n256) v(p128) v(n128) v(p64) v(n64) v(p32) v(n32) v(p16) v(n16) v(p8) v(n8) v(p4) v(n4) v(p2) v(n2) v(p1) v(n1)

.control
run

* Settling threshold of 1/2 LSB differential
let half = v(vdd)[0] / 2
let threshold = 0.78125e-3
let vd = v(topp) - v(topn)
let t0 = 30e-9
let tstep = 18e-9
let twin = 10e-9
let slowest = 0
let failures = 0
let index = 0
let chargep = 0
let chargen = 0
let firstside = 1
echo "Measuring each weight and direction"

foreach weight 256 128 64 32 16 8 4 2 1
  let worst = 0
  foreach side p n
    let start = t0 + index * tstep
    let edgefrom = start - 0.5e-9
    let edgeto = start + 2e-9
    let finalfrom = start + twin - 1.2e-9
    let finalto = start + twin - 0.2e-9
    let before = start - 0.5e-9

* Driver input edge
    let tedge = -1
    meas tran tedge when v($side$weight)=$&half rise=1 from=$&edgefrom to=$&edgeto

* Settled value and the last exit from its band
    let settled = 10
    let initial = -10
    meas tran settled avg vd from=$&finalfrom to=$&finalto
    meas tran initial find vd at=$&before
    let verr = abs(vd - settled)
    let tlast = -1
    meas tran tlast when verr=$&threshold cross=last from=$&tedge to=$&finalfrom

    if tedge < 0 | tlast < 0
      echo "FAILED weight $weight side $side: no edge or no settling inside the window"
      let failures = failures + 1
    else
      let step = (tlast - tedge) * 1e9
      let size = (settled - initial) * 1e3
      echo "weight $weight, $side high: step $&size mV, settles in $&step ns"
      if step > worst
        let worst = step
      end
    end

* Charge through the VREFP and VREFN pins while the weight is switched
    let drawn = 1
    let returned = -1
    meas tran drawn integ i(lrefp) from=$&edgefrom to=$&finalto
    meas tran returned integ i(lrefn) from=$&edgefrom to=$&finalto
    let drawnpc = drawn * 1e12
    let returnedpc = -returned * 1e12
    echo "weight $weight, $side high: VREFP gives $&drawnpc pC, VREFN takes $&returnedpc pC"
    let chargep = chargep + firstside * drawnpc
    let chargen = chargen + (1 - firstside) * drawnpc
    let firstside = 1 - firstside
    let index = index + 1
  end
  echo "dac_step_ns_w$weight = $&worst"
  if worst > slowest
    let slowest = worst
  end
end

* Break-before-make of both 256-unit drivers
* Counts the time a VCM switch and a reference device both have a gate beyond their source,
* by 0.2 V for the low-threshold VCM switch and 0.3 V for the reference devices.
* A device's source is its lower terminal for an NMOS and its higher one for a PMOS, so after a
* reference phase the VCM switch's source is the bottom plate, not VCM.
let overlapps = 1e6
let overlapsum = 0
foreach side p n
  let bottom = v(b{$side}8)
  let vcmlow = (bottom + v(vcm) - abs(bottom - v(vcm))) / 2
  let vcmhigh = (bottom + v(vcm) + abs(bottom - v(vcm))) / 2
  let refnlow = (bottom + v(vrefn) - abs(bottom - v(vrefn))) / 2
  let refphigh = (bottom + v(vrefp) + abs(bottom - v(vrefp))) / 2
  let vcmon = (v(xd{$side}256.vg) gt (vcmlow + 0.2)) + (v(xd{$side}256.vgb) lt (vcmhigh - 0.2))
  let refon = (v(xd{$side}256.dng) gt (refnlow + 0.3)) + (v(xd{$side}256.upgb) lt (refphigh - 0.3))
  let overlap = (vcmon gt 0) * (refon gt 0)
  let overlaptime = 1
  meas tran overlaptime integ overlap from=25e-9 to=353e-9
  let driverps = overlaptime * 1e12
  echo "256-unit driver of array $side: VCM switch and a reference device both on for $&driverps ps"
  let overlapsum = overlapsum + driverps
end
let overlapps = overlapsum
echo "bbm_overlap_ps = $&overlapps"

* Full scale from the first 256 unit step, a quarter of it
let before = t0 - 0.5e-9
let finalfrom = t0 + twin - 1.2e-9
let finalto = t0 + twin - 0.2e-9
let initial = 0
let settled = 0
meas tran initial find vd at=$&before
meas tran settled avg vd from=$&finalfrom to=$&finalto
let fullscale = 4 * abs(settled - initial)

* Unit and total capacitance
let unitcurrent = 0
meas tran unitcurrent avg i(vunit) from=1e-9 to=353e-9
let unit = abs(unitcurrent) / (35.4 / 354e-9) * 1e15
let total = 0.9 * 512 * 2 / fullscale
echo "unit_cap_ff = $&unit"
echo "ctot_units = $&total"
let totalff = total * unit
echo "ctot_ff = $&totalff"
echo "full_scale_v = $&fullscale"

* Charge per conversion, every weight switched in one direction
let charge = chargep
if chargen > chargep
  let charge = chargen
end
echo "reference_charge_pc = $&charge"

echo "dac_step_failures = $&failures"
if failures = 0
  echo "dac_step_ns = $&slowest"
else
  echo "dac_step_ns not measured: $&failures steps failed"
end
quit
.endc
.end

