SAR DAC step settling

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* References through 1 ohm with 1 nF decoupling
vrefpsrc refpsrc 0 {vrefp}
rrefp refpsrc vrefp 1
crefp vrefp 0 1n
vrefnsrc refnsrc 0 {vrefn}
rrefn refnsrc vrefn 1
crefn vrefn 0 1n
vvcmsrc vcmsrc 0 {vcm}
rvcm vcmsrc vcm 1
cvcm vcm 0 1n

* Sampling clock and SMP, buffered
* The sampler holds VCM on the top plates until 20 ns, then they float as after sampling.
vclk clksrc 0 pulse({vdd} 0 20n 100p 100p 1u 2u)
xclk1n clkb clksrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk1p clkb clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk2n clk clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk2p clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input at VCM through 100 ohm
rinp vcmsrc vinp 100
rinn vcmsrc vinn 100

* Sampler, off after 20 ns
xsampler vinp vinn topp topn clk vdd vss sar_sampler

* Comparator in reset as the top-plate load
vclkc clkcsrc 0 {vdd}
xclkcn clkc clkcsrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkcp clkc clkcsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomparator topp topn clkc outp outn vdd vss sar_comparator

* Capacitor arrays
xcdacp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vcm vss sar_cdac
xcdacn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm vss sar_cdac

* Drivers, P side takes (P, N) and N side takes (N, P)
xdp256 p256 n256 clk bp8 vrefp vrefn vcm vdd vss sar_driver weight=256
xdn256 n256 p256 clk bn8 vrefp vrefn vcm vdd vss sar_driver weight=256
xdp128 p128 n128 clk bp7 vrefp vrefn vcm vdd vss sar_driver weight=128
xdn128 n128 p128 clk bn7 vrefp vrefn vcm vdd vss sar_driver weight=128
xdp64 p64 n64 clk bp6 vrefp vrefn vcm vdd vss sar_driver weight=64
xdn64 n64 p64 clk bn6 vrefp vrefn vcm vdd vss sar_driver weight=64
xdp32 p32 n32 clk bp5 vrefp vrefn vcm vdd vss sar_driver weight=32
xdn32 n32 p32 clk bn5 vrefp vrefn vcm vdd vss sar_driver weight=32
xdp16 p16 n16 clk bp4 vrefp vrefn vcm vdd vss sar_driver weight=16
xdn16 n16 p16 clk bn4 vrefp vrefn vcm vdd vss sar_driver weight=16
xdp8 p8 n8 clk bp3 vrefp vrefn vcm vdd vss sar_driver weight=8
xdn8 n8 p8 clk bn3 vrefp vrefn vcm vdd vss sar_driver weight=8
xdp4 p4 n4 clk bp2 vrefp vrefn vcm vdd vss sar_driver weight=4
xdn4 n4 p4 clk bn2 vrefp vrefn vcm vdd vss sar_driver weight=4
xdp2 p2 n2 clk bp1 vrefp vrefn vcm vdd vss sar_driver weight=2
xdn2 n2 p2 clk bn1 vrefp vrefn vcm vdd vss sar_driver weight=2
xdp1 p1 n1 clk bp0 vrefp vrefn vcm vdd vss sar_driver weight=1
xdn1 n1 p1 clk bn0 vrefp vrefn vcm vdd vss sar_driver weight=1

* Decision pulses, one weight and one direction at a time every 18 ns
* Each source is inverted by a register-output inverter, so P or N is high for 10 ns.
vsp256 sp256 0 pulse({vdd} 0 30n 100p 100p 10n 1u)
xip256n p256 sp256 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip256p p256 sp256 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsn256 sn256 0 pulse({vdd} 0 48n 100p 100p 10n 1u)
xin256n n256 sn256 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin256p n256 sn256 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsp128 sp128 0 pulse({vdd} 0 66n 100p 100p 10n 1u)
xip128n p128 sp128 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip128p p128 sp128 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsn128 sn128 0 pulse({vdd} 0 84n 100p 100p 10n 1u)
xin128n n128 sn128 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin128p n128 sn128 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsp64 sp64 0 pulse({vdd} 0 102n 100p 100p 10n 1u)
xip64n p64 sp64 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip64p p64 sp64 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsn64 sn64 0 pulse({vdd} 0 120n 100p 100p 10n 1u)
xin64n n64 sn64 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin64p n64 sn64 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsp32 sp32 0 pulse({vdd} 0 138n 100p 100p 10n 1u)
xip32n p32 sp32 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip32p p32 sp32 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsn32 sn32 0 pulse({vdd} 0 156n 100p 100p 10n 1u)
xin32n n32 sn32 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin32p n32 sn32 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsp16 sp16 0 pulse({vdd} 0 174n 100p 100p 10n 1u)
xip16n p16 sp16 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip16p p16 sp16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsn16 sn16 0 pulse({vdd} 0 192n 100p 100p 10n 1u)
xin16n n16 sn16 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin16p n16 sn16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsp8 sp8 0 pulse({vdd} 0 210n 100p 100p 10n 1u)
xip8n p8 sp8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip8p p8 sp8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsn8 sn8 0 pulse({vdd} 0 228n 100p 100p 10n 1u)
xin8n n8 sn8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin8p n8 sn8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsp4 sp4 0 pulse({vdd} 0 246n 100p 100p 10n 1u)
xip4n p4 sp4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip4p p4 sp4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsn4 sn4 0 pulse({vdd} 0 264n 100p 100p 10n 1u)
xin4n n4 sn4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin4p n4 sn4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsp2 sp2 0 pulse({vdd} 0 282n 100p 100p 10n 1u)
xip2n p2 sp2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip2p p2 sp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsn2 sn2 0 pulse({vdd} 0 300n 100p 100p 10n 1u)
xin2n n2 sn2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin2p n2 sn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsp1 sp1 0 pulse({vdd} 0 318n 100p 100p 10n 1u)
xip1n p1 sp1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip1p p1 sp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsn1 sn1 0 pulse({vdd} 0 336n 100p 100p 10n 1u)
xin1n n1 sn1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin1p n1 sn1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* Unit capacitor alone, for its value at this corner
vunit unit 0 pwl(0 0 354n 35.4)
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

.tran 10p 354n
.save v(topp) v(topn) v(vdd) i(vunit)
.save v(xdp256.vg) v(xdp256.vgb) v(xdp256.dng) v(xdp256.upgb) v(vcm) v(vrefn) v(vrefp)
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
    let index = index + 1
  end
  echo "dac_step_ns_w$weight = $&worst"
  if worst > slowest
    let slowest = worst
  end
end

* Break-before-make of the 256 unit driver
* Counts the time a VCM switch and a reference device both have a gate beyond their source level,
* by 0.2 V for the low-threshold VCM switch and 0.3 V for the reference devices.
let vcmon = (v(xdp256.vg) gt (v(vcm) + 0.2)) + (v(xdp256.vgb) lt (v(vcm) - 0.2))
let refon = (v(xdp256.dng) gt (v(vrefn) + 0.3)) + (v(xdp256.upgb) lt (v(vrefp) - 0.3))
let overlap = (vcmon gt 0) * (refon gt 0)
meas tran overlaptime integ overlap from=25e-9 to=353e-9
let overlapps = overlaptime * 1e12
echo "bbm_overlap_ps = $&overlapps"

* Full scale from the first 256 unit step, a quarter of it
let before = t0 - 0.5e-9
let finalfrom = t0 + twin - 1.2e-9
let finalto = t0 + twin - 0.2e-9
meas tran initial find vd at=$&before
meas tran settled avg vd from=$&finalfrom to=$&finalto
let fullscale = 4 * abs(settled - initial)

* Unit and total capacitance
meas tran unitcurrent avg i(vunit) from=1e-9 to=353e-9
let unit = abs(unitcurrent) / (35.4 / 354e-9) * 1e15
let total = 0.9 * 512 * 2 / fullscale
echo "unit_cap_ff = $&unit"
echo "ctot_units = $&total"
let totalff = total * unit
echo "ctot_ff = $&totalff"
echo "full_scale_v = $&fullscale"

echo "dac_step_failures = $&failures"
if failures = 0
  echo "dac_step_ns = $&slowest"
else
  echo "dac_step_ns not measured: $&failures steps failed"
end
quit
.endc
.end

