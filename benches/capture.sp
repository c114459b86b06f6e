Capture of a close decision
.include ../cells/sar_core.spice

* Two rigs of the core and one register cell at +0.05 LSB and -0.05 LSB (78 uV) from the
* rig's own balance point. Exactly one of P and N must set, the one the input calls for,
* with no time-out flag. The drawn comparator balances several tens of microvolts off zero,
* so rigs at a fixed +-78 uV would sit close to its balance point at some corners.

* input of each rig and start of the comparisons
.param levelp=78.2u
.param leveln=-78.2u
.param start=5n

VDD vdd 0 {vdd}
VTM1 tm1 0 0
VTM0 tm0 0 0
VTF tforce 0 0
* The clear is held 3.5 ns and driven as in the start control. A 1 ns clear from a minimum
* inverter reached only 0.85 V at ss_cold and left the cells in their power-up state.
VCLR clr_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 4n {vdd} 4.1n 0)
VEN en_src 0 pwl(0 0 {start} 0 {start+0.1n} {vdd})
XCLRBN clrb clr_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCLRBP clrb clr_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCLRDN clr clrb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLRDP clr clrb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XENBN enb en_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XENBP enb en_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XENDN en enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XENDP en enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* rig P, input above the balance point through the top-plate impedance
IBIASp vdd ibiasp 5u
VIPp vipp 0 {vcm+levelp/2}
VINp vinp 0 {vcm-levelp/2}
RIPp vipp inpp 100
RINp vinp innp 100
CIPp inpp 0 3p
CINp innp 0 3p
XCOREp inpp innp en tm1 tm0 tforce ibiasp bpp bnp rdyp toutp cycp vdd 0 sar_core
XCELLp bpp bnp rdyp toutp cycp en nextp clr pp np dp top vdd 0 sar_cell
* the other nine cells, DAC drivers and test logic, estimated
CBPp bpp 0 50f
CBNp bnp 0 50f
CRDYp rdyp 0 60f
CCYCp cycp 0 60f
CTOUTp toutp 0 50f
CPp pp 0 20f
CNp np 0 20f
CDp dp 0 20f
CTOp top 0 20f

* rig N, input below the balance point through the top-plate impedance
IBIASn vdd ibiasn 5u
VIPn vipn 0 {vcm+leveln/2}
VINn vinn 0 {vcm-leveln/2}
RIPn vipn inpn 100
RINn vinn innn 100
CIPn inpn 0 3p
CINn innn 0 3p
XCOREn inpn innn en tm1 tm0 tforce ibiasn bpn bnn rdyn toutn cycn vdd 0 sar_core
XCELLn bpn bnn rdyn toutn cycn en nextn clr pn nn dn ton vdd 0 sar_cell
* the other nine cells, DAC drivers and test logic, estimated
CBPn bpn 0 50f
CBNn bnn 0 50f
CRDYn rdyn 0 60f
CCYCn cycn 0 60f
CTOUTn toutn 0 50f
CPn pn 0 20f
CNn nn 0 20f
CDn dn 0 20f
CTOn ton 0 20f

.tran 10p 15n
.control
save v(vdd) v(bpp) v(bnp) v(bpn) v(bnn) v(pp) v(np) v(top) v(pn) v(nn) v(ton) v(rdyp) v(rdyn)
* Figures start failed
set capture_errors = 1
set balance_uv = 1000

* Balance point, searched from -250 to +250 uV in five runs of both rigs
* Each run tries two levels, rig P one third and rig N two thirds up the interval,
* and keeps the third that holds the balance, so the interval ends 2.1 uV wide.
* The comparisons start at 1 ns, in the clear, and each run stops 4.5 ns later, after
* the first decision and before the second. Its BP or BN tells the side. A 25 ps step
* ceiling finds the same balance as 10 ps at tt in three fifths of the iterations.
set low = -250e-6
set high = 250e-6
set step = 0
while $step < 5
  let third = ($high - $low) / 3
  let lower = $low + third
  let upper = $low + 2 * third
  set lower = "$&lower"
  set upper = "$&upper"
  alterparam levelp = $lower
  alterparam leveln = $upper
  alterparam start = 1n
  reset
  tran 25p 5.5n
  let half = v(vdd)[0]/2
  let lower_p = vecmax(v(bpp)) gt half and vecmax(v(bnp)) lt half
  let upper_p = vecmax(v(bpn)) gt half and vecmax(v(bnn)) lt half
  echo "capture: search step $step, BP at $lower V is $&lower_p, BP at $upper V is $&upper_p"
  if lower_p
    set high = $lower
  else
    if upper_p
      set low = $lower
      set high = $upper
    else
      set low = $upper
    end
  end
  let next = $step + 1
  set step = "$&next"
end
let balance = ($low + $high) / 2
let balance_uv = 1e6 * balance
set balance_uv = "$&balance_uv"

* A balance at either end of the search means a drawn offset above 0.16 LSB.
if $low = -250e-6 or $high = 250e-6
  echo "capture: balance point outside +-250 uV"
else
  echo "capture: balance point at $balance_uv uV"
  let levelp = balance + 78.2e-6
  let leveln = balance - 78.2e-6
  alterparam levelp = $&levelp
  alterparam leveln = $&leveln
  alterparam start = 5n
  reset
  run
  let half = v(vdd)[0]/2
  let last = length(v(vdd))-1
  meas tran decision_p when v(rdyp)=half rise=1
  meas tran decision_n when v(rdyn)=half rise=1

  * Rig P must set P alone and rig N must set N alone, with no time-out flag
  compose expected values 1 0 0 0 1 0
  let errors = 0
  let index = 0
  foreach node pp np top pn nn ton
    let state = v($node)[last] gt half
    if state <> expected[index]
      echo "capture: $node ends at $&state"
      let errors = errors + 1
    end
    let index = index + 1
  end
  set capture_errors = "$&errors"
end
echo "balance_uv = $balance_uv"
echo "capture_errors = $capture_errors"
quit
.endc
.end
