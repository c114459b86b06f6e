Capture of a close decision
.include ../cells/sar_core.spice

* Two rigs of the core and one register cell at +0.05 LSB and -0.05 LSB (78 uV).
* Exactly one of P and N must set, the one the input calls for, with no time-out flag.

VDD vdd 0 {vdd}
VTM1 tm1 0 0
VTM0 tm0 0 0
VTF tforce 0 0
* The clear is held 3.5 ns and driven as in the start control. A 1 ns clear from a minimum
* inverter reached only 0.85 V at ss_cold and left the cells in their power-up state.
VCLR clr_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 4n {vdd} 4.1n 0)
VEN en_src 0 pwl(0 0 5n 0 5.1n {vdd})
XCLRBN clrb clr_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCLRBP clrb clr_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCLRDN clr clrb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLRDP clr clrb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XENBN enb en_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XENBP enb en_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XENDN en enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XENDP en enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* rig P, input +78 uV through the top-plate impedance
IBIASp vdd ibiasp 5u
VIPp vipp 0 {vcm+0.0000391}
VINp vinp 0 {vcm-0.0000391}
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

* rig N, input -78 uV through the top-plate impedance
IBIASn vdd ibiasn 5u
VIPn vipn 0 {vcm-0.0000391}
VINn vinn 0 {vcm+0.0000391}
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
save v(vdd) v(pp) v(np) v(top) v(pn) v(nn) v(ton) v(rdyp) v(rdyn)
run
let half = v(vdd)[0]/2
let last = length(v(vdd))-1
let errors = 0
meas tran decision_p when v(rdyp)=half rise=1
meas tran decision_n when v(rdyn)=half rise=1
if (v(pp)[last] > half) <> 1
  echo "rig P: P is not 1"
  let errors = errors + 1
end
if (v(np)[last] > half) <> 0
  echo "rig P: N is not 0"
  let errors = errors + 1
end
if (v(top)[last] > half) <> 0
  echo "rig P: TO is not 0"
  let errors = errors + 1
end
if (v(pn)[last] > half) <> 0
  echo "rig N: P is not 0"
  let errors = errors + 1
end
if (v(nn)[last] > half) <> 1
  echo "rig N: N is not 1"
  let errors = errors + 1
end
if (v(ton)[last] > half) <> 0
  echo "rig N: TO is not 0"
  let errors = errors + 1
end
echo "capture_errors = $&errors"
quit
.endc
.end
