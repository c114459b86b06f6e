Register chain bench

* supply
Vdd vdd 0 {vdd}

* clock through 100 ohm, 5 MHz with 50 ns high
Vclk clk_source 0 PULSE(0 {vdd} 2n 100p 100p 49.9n 200n)
Rclk clk_source clk 100

* stand-in for a core output buffer
.subckt stand_in A Y VDD VSS
R1 A AR 1k
XN1 AB AR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 AB AR VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN2 Y AB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 Y AB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends stand_in

* core outputs, 10 ns cycles from 2 ns after CLK falls
* A decision raises BP or BN at 2.0 ns and RDY for 0.3 ns from 2.1 ns, and CYC
* rises at 2.6 ns. A time-out raises TOUT for 0.2 ns at 6.0 ns and CYC at 6.4 ns.
Vbp bp_source 0 PWL(
+ 0n 0 55.95n 0 56.05n {vdd} 56.3n {vdd} 56.4n 0 75.95n 0 76.05n {vdd} 76.3n {vdd}
+ 76.4n 0 95.95n 0 96.05n {vdd} 96.3n {vdd} 96.4n 0 125.95n 0 126.05n {vdd} 126.3n {vdd}
+ 126.4n 0 135.95n 0 136.05n {vdd} 136.3n {vdd} 136.4n 0 265.95n 0 266.05n {vdd} 266.3n {vdd}
+ 266.4n 0 285.95n 0 286.05n {vdd} 286.3n {vdd} 286.4n 0 305.95n 0 306.05n {vdd} 306.3n {vdd}
+ 306.4n 0 315.95n 0 316.05n {vdd} 316.3n {vdd} 316.4n 0 345.95n 0 346.05n {vdd} 346.3n {vdd}
+ 346.4n 0)
Vbn bn_source 0 PWL(
+ 0n 0 65.95n 0 66.05n {vdd} 66.3n {vdd} 66.4n 0 105.95n 0 106.05n {vdd} 106.3n {vdd}
+ 106.4n 0 115.95n 0 116.05n {vdd} 116.3n {vdd} 116.4n 0 145.95n 0 146.05n {vdd} 146.3n {vdd}
+ 146.4n 0 255.95n 0 256.05n {vdd} 256.3n {vdd} 256.4n 0 275.95n 0 276.05n {vdd} 276.3n {vdd}
+ 276.4n 0 295.95n 0 296.05n {vdd} 296.3n {vdd} 296.4n 0 335.95n 0 336.05n {vdd} 336.3n {vdd}
+ 336.4n 0)
Vrdy rdy_source 0 PWL(
+ 0n 0 56.05n 0 56.15n {vdd} 56.35n {vdd} 56.45n 0 66.05n 0 66.15n {vdd} 66.35n {vdd}
+ 66.45n 0 76.05n 0 76.15n {vdd} 76.35n {vdd} 76.45n 0 96.05n 0 96.15n {vdd} 96.35n {vdd}
+ 96.45n 0 106.05n 0 106.15n {vdd} 106.35n {vdd} 106.45n 0 116.05n 0 116.15n {vdd} 116.35n {vdd}
+ 116.45n 0 126.05n 0 126.15n {vdd} 126.35n {vdd} 126.45n 0 136.05n 0 136.15n {vdd} 136.35n {vdd}
+ 136.45n 0 146.05n 0 146.15n {vdd} 146.35n {vdd} 146.45n 0 256.05n 0 256.15n {vdd} 256.35n {vdd}
+ 256.45n 0 266.05n 0 266.15n {vdd} 266.35n {vdd} 266.45n 0 276.05n 0 276.15n {vdd} 276.35n {vdd}
+ 276.45n 0 286.05n 0 286.15n {vdd} 286.35n {vdd} 286.45n 0 296.05n 0 296.15n {vdd} 296.35n {vdd}
+ 296.45n 0 306.05n 0 306.15n {vdd} 306.35n {vdd} 306.45n 0 316.05n 0 316.15n {vdd} 316.35n {vdd}
+ 316.45n 0 336.05n 0 336.15n {vdd} 336.35n {vdd} 336.45n 0 346.05n 0 346.15n {vdd} 346.35n {vdd}
+ 346.45n 0)
Vtout tout_source 0 PWL(
+ 0n 0 89.95n 0 90.05n {vdd} 90.15n {vdd} 90.25n 0 329.95n 0 330.05n {vdd} 330.15n {vdd}
+ 330.25n 0)
Vcyc cyc_source 0 PWL(
+ 0n {vdd} 53.95n {vdd} 54.05n 0 56.55n 0 56.65n {vdd} 63.95n {vdd} 64.05n 0 66.55n 0
+ 66.65n {vdd} 73.95n {vdd} 74.05n 0 76.55n 0 76.65n {vdd} 83.95n {vdd} 84.05n 0 90.35n 0
+ 90.45n {vdd} 93.95n {vdd} 94.05n 0 96.55n 0 96.65n {vdd} 103.95n {vdd} 104.05n 0 106.55n 0
+ 106.65n {vdd} 113.95n {vdd} 114.05n 0 116.55n 0 116.65n {vdd} 123.95n {vdd} 124.05n 0 126.55n 0
+ 126.65n {vdd} 133.95n {vdd} 134.05n 0 136.55n 0 136.65n {vdd} 143.95n {vdd} 144.05n 0 146.55n 0
+ 146.65n {vdd} 253.95n {vdd} 254.05n 0 256.55n 0 256.65n {vdd} 263.95n {vdd} 264.05n 0 266.55n 0
+ 266.65n {vdd} 273.95n {vdd} 274.05n 0 276.55n 0 276.65n {vdd} 283.95n {vdd} 284.05n 0 286.55n 0
+ 286.65n {vdd} 293.95n {vdd} 294.05n 0 296.55n 0 296.65n {vdd} 303.95n {vdd} 304.05n 0 306.55n 0
+ 306.65n {vdd} 313.95n {vdd} 314.05n 0 316.55n 0 316.65n {vdd} 323.95n {vdd} 324.05n 0 330.35n 0
+ 330.45n {vdd} 333.95n {vdd} 334.05n 0 336.55n 0 336.65n {vdd} 343.95n {vdd} 344.05n 0 346.55n 0
+ 346.65n {vdd})
Xbp bp_source bp vdd 0 stand_in
Xbn bn_source bn vdd 0 stand_in
Xrdy rdy_source rdy vdd 0 stand_in
Xtout tout_source tout vdd 0 stand_in
Xcyc cyc_source cyc vdd 0 stand_in

* start control
Xcontrol clk eoc smp clr en vdd 0 sar_control

* register chain, bit 9 first
Xc9 bp bn rdy tout cyc en s9 clr p9 n9 d9 to9 vdd 0 sar_cell
Xc8 bp bn rdy tout cyc s9 s8 clr p8 n8 d8 to8 vdd 0 sar_cell
Xc7 bp bn rdy tout cyc s8 s7 clr p7 n7 d7 to7 vdd 0 sar_cell
Xc6 bp bn rdy tout cyc s7 s6 clr p6 n6 d6 to6 vdd 0 sar_cell
Xc5 bp bn rdy tout cyc s6 s5 clr p5 n5 d5 to5 vdd 0 sar_cell
Xc4 bp bn rdy tout cyc s5 s4 clr p4 n4 d4 to4 vdd 0 sar_cell
Xc3 bp bn rdy tout cyc s4 s3 clr p3 n3 d3 to3 vdd 0 sar_cell
Xc2 bp bn rdy tout cyc s3 s2 clr p2 n2 d2 to2 vdd 0 sar_cell
Xc1 bp bn rdy tout cyc s2 s1 clr p1 n1 d1 to1 vdd 0 sar_cell
Xc0 bp bn rdy tout cyc s1 eoc clr p0 n0 d0 to0 vdd 0 sar_cell

* estimated loads: wiring, 18 driver SMP inputs, core EN input, output logic
Cbp bp 0 20f
Cbn bn 0 20f
Crdy rdy 0 20f
Ctout tout 0 20f
Ccyc cyc 0 20f
Csmp smp 0 140f
Cclr clr 0 30f
Cen en 0 20f
Ceoc eoc 0 20f

* estimated loads: two driver inputs and wiring on P and N, logic on D and TO
Cp9 p9 0 50f
Cn9 n9 0 50f
Cd9 d9 0 20f
Cto9 to9 0 20f
Cs9 s9 0 5f
Cp8 p8 0 50f
Cn8 n8 0 50f
Cd8 d8 0 20f
Cto8 to8 0 20f
Cs8 s8 0 5f
Cp7 p7 0 50f
Cn7 n7 0 50f
Cd7 d7 0 20f
Cto7 to7 0 20f
Cs7 s7 0 5f
Cp6 p6 0 50f
Cn6 n6 0 50f
Cd6 d6 0 20f
Cto6 to6 0 20f
Cs6 s6 0 5f
Cp5 p5 0 50f
Cn5 n5 0 50f
Cd5 d5 0 20f
Cto5 to5 0 20f
Cs5 s5 0 5f
Cp4 p4 0 50f
Cn4 n4 0 50f
Cd4 d4 0 20f
Cto4 to4 0 20f
Cs4 s4 0 5f
Cp3 p3 0 50f
Cn3 n3 0 50f
Cd3 d3 0 20f
Cto3 to3 0 20f
Cs3 s3 0 5f
Cp2 p2 0 50f
Cn2 n2 0 50f
Cd2 d2 0 20f
Cto2 to2 0 20f
Cs2 s2 0 5f
Cp1 p1 0 50f
Cn1 n1 0 50f
Cd1 d1 0 20f
Cto1 to1 0 20f
Cs1 s1 0 5f
Cp0 p0 0 5f
Cn0 n0 0 5f
Cd0 d0 0 20f
Cto0 to0 0 20f

* start in a bad state: P, N and TO set and two pointers set
.ic v(xc9.px)=0 v(xc9.nx)=0 v(xc9.tx)=0
.ic v(xc6.px)=0 v(xc6.nx)=0 v(xc6.tx)=0
.ic v(xc3.px)=0 v(xc3.nx)=0 v(xc3.tx)=0
.ic v(xc5.ma)=1.5 v(xc0.ma)=1.5

.save v(vdd) v(clk) v(clr) v(en) v(eoc) v(smp) v(cyc) v(rdy) v(tout) v(p0)
.save v(n0) v(d0) v(to0) v(p1) v(n1) v(d1) v(to1) v(s1) v(p2) v(n2)
.save v(d2) v(to2) v(s2) v(p3) v(n3) v(d3) v(to3) v(s3) v(p4) v(n4)
.save v(d4) v(to4) v(s4) v(p5) v(n5) v(d5) v(to5) v(s5) v(p6) v(n6)
.save v(d6) v(to6) v(s6) v(p7) v(n7) v(d7) v(to7) v(s7) v(p8) v(n8)
.save v(d8) v(to8) v(s8) v(p9) v(n9) v(d9) v(to9) v(s9)
* A maximum step of 200 ps still leaves a time point in every 0.3 ns check window.
* KLU gave the same figures within 0.1% at all five corners, in 135 s against 175 s at tt.
.options klu
.tran 20p 405n 0 200p

.control
run
let half = v(vdd)[0] / 2
let big = vecmax(time) + 1
let errors = 0
let failed = 0

* expected codes, bit 9 first: 1 sets P, 0 sets N, 2 sets TO
* Every bit differs between the two conversions, so a missed clear shows.
compose first values 1 0 1 2 1 0 0 1 1 0
compose second values 0 1 0 1 0 1 1 2 0 1

* check every bit 0.5 ns after CLK rises, before CLR
foreach conversion 1 2
  if $conversion = 1
    let code = first
    let at = 202.55n
  else
    let code = second
    let at = 402.55n
  end
  let w = (time ge at) & (time le at + 0.3n)
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let expected = code[9 - $bit]
    let dv = mean(v(d$bit) * w) / mean(w) gt half
    let pv = mean(v(p$bit) * w) / mean(w) gt half
    let nv = mean(v(n$bit) * w) / mean(w) gt half
    let tv = mean(v(to$bit) * w) / mean(w) gt half
    let wrong = (dv ne (expected eq 1)) | (pv ne (expected eq 1)) | (nv ne (expected eq 0)) | (tv ne (expected eq 2))
    if wrong
      let errors = errors + 1
      echo "conversion $conversion bit $bit wrong: D P N TO = $&dv $&pv $&nv $&tv, expected code $&expected"
    end
  end
  let eocv = mean(v(eoc) * w) / mean(w) gt half
  if eocv = 0
    let errors = errors + 1
    echo "conversion $conversion: EOC did not rise"
  end
  echo "conversion $conversion checked"
end

* check the clear before each conversion, at the end of the sampling phase
foreach at 51n 251n
  let w = (time ge $at) & (time le $at + 0.3n)
  let high = mean(v(eoc) * w) / mean(w) gt half
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let high = high + (mean(v(d$bit) * w) / mean(w) gt half) + (mean(v(p$bit) * w) / mean(w) gt half)
    let high = high + (mean(v(n$bit) * w) / mean(w) gt half) + (mean(v(to$bit) * w) / mean(w) gt half)
  end
  foreach bit 9 8 7 6 5 4 3 2 1
    let high = high + (mean(v(s$bit) * w) / mean(w) gt half)
  end
  if high > 0
    let errors = errors + 1
    echo "clear failed: $&high outputs high at $at"
  end
end

* check EN before the first comparison of each conversion
foreach at 53.8n 253.8n
  let w = (time ge $at) & (time le $at + 0.2n)
  let env = mean(v(en) * w) / mean(w) gt half
  if env = 0
    let errors = errors + 1
    echo "EN low at $at, before the first comparison"
  end
end
echo "register_errors = $&errors"

* find edges, a zero start time means after the previous edge
compose after values 200n 200n 250n 250n 250n 144.5n 144.5n 344.5n 344.5n 55n 0 85n 0
compose rising values 1 1 0 0 1 1 1 1 1 1 0 1 0
let edge = vector(13)
let m = 0
foreach signal clk clr clk clr en cyc eoc cyc eoc rdy rdy tout tout
  let start = after[m]
  if start = 0
    let start = edge[m - 1]
  end
  if rising[m] = 1
    let past = (v($signal) gt half) & (time gt start)
  else
    let past = (v($signal) lt half) & (time gt start)
  end
  let first_time = vecmin(time + (1 - past) * big)
  if first_time > vecmax(time)
    let failed = 1
    echo "edge of $signal after $&start not found"
    let edge[m] = 0
  else
    let i = floor(length(time) * mean(time lt first_time) + 0.5)
    let y1 = v($signal)[i - 1]
    let y2 = v($signal)[i]
    let edge[m] = time[i - 1] + (half - y1) / (y2 - y1) * (time[i] - time[i - 1])
  end
  let m = m + 1
end

* report timing
if failed = 0
  let clear_delay = (edge[1] - edge[0]) * 1e9
  let clear_fall = (edge[3] - edge[2]) * 1e9
  let enable_delay = (edge[4] - edge[2]) * 1e9
  let eoc_first = (edge[6] - edge[5]) * 1e9
  let eoc_second = (edge[8] - edge[7]) * 1e9
  let eoc_delay = eoc_first
  if eoc_second > eoc_first
    let eoc_delay = eoc_second
  end
  let ready_width = (edge[10] - edge[9]) * 1e9
  let timeout_width = (edge[12] - edge[11]) * 1e9
  echo "clear_delay_ns = $&clear_delay"
  echo "clear_fall_ns = $&clear_fall"
  echo "enable_delay_ns = $&enable_delay"
  echo "eoc_delay_ns = $&eoc_delay"
  echo "ready_width_ns = $&ready_width"
  echo "timeout_width_ns = $&timeout_width"
else
  echo "timing not measured: an edge is missing"
end
quit
.endc
.end
