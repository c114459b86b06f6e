Timer time-out and settle delay
.include ../cells/sar_core.spice

* The core runs with TFORCE high, so the loop gate and the timer cycle on their own,
* as in a conversion where every comparison times out.

* supply and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias 5u
VTM1 tm1 0 0
VTM0 tm0 0 0
VTF tforce 0 {vdd}

* enable through the start control's last stage
VEN en_src 0 pwl(0 0 1n 0 1.1n {vdd})
XENBN enb en_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XENBP enb en_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XENDN en enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XENDP en enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* a decided input through the top-plate impedance
VIP vip 0 {vcm+0.01}
VIN vin 0 {vcm-0.01}
RIP vip inp 100
RIN vin inn 100
CIP inp 0 3p
CIN inn 0 3p

XDUT inp inn en tm1 tm0 tforce ibias bp bn rdy tout cyc vdd 0 sar_core

* ten register cells and wiring, estimated
CBP bp 0 60f
CBN bn 0 60f
CRDY rdy 0 70f
CTOUT tout 0 50f
CCYC cyc 0 60f

.tran 10p 20n
.control
save v(vdd) v(en) v(tout) v(xdut.clkc) v(xdut.xtmr.rampt) v(xdut.xtmr.legt)
run
let half = v(vdd)[0]/2
let high = 0.9*v(vdd)[0]

* edges of the first two cycles
let first = -1
let expire = -1
let release = -1
let second = -1
let ramp_back = -1
let tout_back = -1
meas tran first when v(xdut.clkc)=$&half rise=1
meas tran expire when v(tout)=$&half rise=1
meas tran release when v(xdut.clkc)=$&half fall=1
meas tran second when v(xdut.clkc)=$&half rise=2
meas tran ramp_back when v(xdut.xtmr.rampt)=$&high rise=1 from=$&release
meas tran tout_back when v(tout)=$&half fall=1

* time-out and settle delay as the budget bench reads them
let timeout_ns = -1
let settle_ns = -1
let cycle_ns = 1000
let reset_ns = 1
let legt_min_v = -1
let failed = 0
if first < 0 or expire < first or release < expire or second < release
  echo "timer: the loop did not complete two cycles"
  let failed = 1
else
  let timeout_ns = 1e9 * (expire - first)
  let settle_ns = 1e9 * (second - expire)
  let cycle_ns = 1e9 * (second - first)
  meas tran legt_min_v min v(xdut.xtmr.legt) from=$&first to=$&expire
end

* one-shot reset, ramp precharged and TOUT low before the next cycle
if ramp_back < 0 or tout_back < release or tout_back > second or failed > 0
  echo "timer: the time-out chain did not reset"
else
  let reset_ns = 1e9 * (ramp_back - release)
  if ramp_back > second
    echo "timer: CLKC re-armed before the ramp returned"
    let reset_ns = 1
  end
end

echo "timeout_ns = $&timeout_ns"
echo "settle_ns = $&settle_ns"
echo "cycle_ns = $&cycle_ns"
echo "reset_ns = $&reset_ns"
echo "legt_min_v = $&legt_min_v"
quit
.endc
.end
