Forced time-outs at every tap
.include ../cells/sar_core.spice
.include ../cells/sar_adc.spice

* One conversion with TFORCE high at each of TM = 00, 01, 10 and 11, each in its own run.
* The control loop alters the TM sources between runs. A single run that changed TM between
* conversions, and a loop that reloaded the circuit with reset between runs, each took over
* half an hour at tt.

* supply and timer bias
VDD vdd 0 {vdd}
IBIAS vdd ibias 5u

* references
.include references.inc

* a decided input, 0.3 V, through 100 ohm
VINP srcp 0 {vcm+0.15}
VINN srcn 0 {vcm-0.15}
RINP srcp vinp 100
RINN srcn vinn 100

* 45 ns sampling phase, the shortest that the port table allows, through 50 ohm
* The conversion phase is cut to what ten forced cycles need at ss, -40 C and 1.98 V with some
* room, 125 ns for the normal time-out. The taps end sooner.
VCLK clk_src 0 pwl(0 0 1n 0 1.1n {vdd} 46n {vdd} 46.1n 0 171n 0 171.1n {vdd})
RCLK clk_src clk 50

* tap code, TFORCE held high
VTM1 tm1 0 0
VTM0 tm0 0 0
VTF tforce 0 {vdd}

XADC vinp vinn vrefp vrefn vcm clk ibias tm1 tm0 tforce
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 to9 to8 to7 to6 to5 to4 to3 to2 to1 to0 eoc vdd 0 sar_adc

* output loads of the test logic and wiring
CD9 d9 0 20f
CD8 d8 0 20f
CD7 d7 0 20f
CD6 d6 0 20f
CD5 d5 0 20f
CD4 d4 0 20f
CD3 d3 0 20f
CD2 d2 0 20f
CD1 d1 0 20f
CD0 d0 0 20f
CTO9 to9 0 20f
CTO8 to8 0 20f
CTO7 to7 0 20f
CTO6 to6 0 20f
CTO5 to5 0 20f
CTO4 to4 0 20f
CTO3 to3 0 20f
CTO2 to2 0 20f
CTO1 to1 0 20f
CTO0 to0 0 20f
CEOC eoc 0 20f

* half supply, for the end of each run
VHALF dhalf 0 {vdd/2}

* The row judges flags, bits and EOC alone, so reltol is relaxed from the project's 1e-4 to halve the run.
* At 1e-3 each forced cycle moves by about 30 ps rms at random, so the EOC differences printed here are
* no tap measurement. make taps runs this deck with tolerance=1e-4 for that.
.param tolerance=1e-3
.options klu

* An .options line that holds a parameter loses to the project's reltol, so the control block sets
* reltol from a source that carries the parameter.
VTOLERANCE tolerance 0 {tolerance}
.control
let tolerance_value = @vtolerance[dc]
option reltol=$&tolerance_value
* At reltol 1e-4 trapezoidal steps fell below a femtosecond on one falling edge of CLKC, and
* make taps did not end within 45 minutes. Gear integration runs each tap there in about
* 3 minutes, but at 1e-3 it takes 30% longer than the trapezoidal rule.
if tolerance_value < 5e-4
  option method=gear
end
save v(vdd) v(clk) v(eoc) v(vcm) v(dhalf) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(to9) v(to8) v(to7) v(to6) v(to5) v(to4) v(to3) v(to2) v(to1) v(to0) v(xadc.botp8) v(xadc.botp7) v(xadc.botp6) v(xadc.botp5) v(xadc.botp4) v(xadc.botp3) v(xadc.botp2) v(xadc.botp1) v(xadc.botp0) v(xadc.botn8) v(xadc.botn7) v(xadc.botn6) v(xadc.botn5) v(xadc.botn4) v(xadc.botn3) v(xadc.botn2) v(xadc.botn1) v(xadc.botn0) v(xadc.xcore.clkc) v(xadc.tout)

* stop at EOC
* Every figure is read by EOC, and the idle tail after it was a third of each run. A stopped run
* has no uniform grid past its end, so the raw points are written as they are.
stop when v(eoc) > v(dhalf) when time > 60n
foreach tap 00 01 10 11
  * TM1 and TM0 of this tap, from the supply of the first run, kept as a variable across plots
  if $tap = 01
    alter vtm1 = 0
    alter vtm0 = $supply
  end
  if $tap = 10
    alter vtm1 = $supply
    alter vtm0 = 0
  end
  if $tap = 11
    alter vtm1 = $supply
    alter vtm0 = $supply
  end
  tran 0.1n 172n
  let supply_value = v(vdd)[0]
  set supply = "$&supply_value"
  wrdata timeout_tm{$tap}.txt v(clk) v(eoc) v(vcm) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(to9) v(to8) v(to7) v(to6) v(to5) v(to4) v(to3) v(to2) v(to1) v(to0) v(xadc.botp8) v(xadc.botp7) v(xadc.botp6) v(xadc.botp5) v(xadc.botp4) v(xadc.botp3) v(xadc.botp2) v(xadc.botp1) v(xadc.botp0) v(xadc.botn8) v(xadc.botn7) v(xadc.botn6) v(xadc.botn5) v(xadc.botn4) v(xadc.botn3) v(xadc.botn2) v(xadc.botn1) v(xadc.botn0)
  wrdata loop_tm{$tap}.txt v(xadc.xcore.clkc) v(xadc.tout)
end
quit
.endc
.end
