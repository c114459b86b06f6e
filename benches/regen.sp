Comparator regeneration time constant

.param dv=1u

* Supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* Top plates held on 3 pF, fed through 1 kohm
VSP SRCP VSS {vcm+dv/2}
VSN SRCN VSS {vcm-dv/2}
RSP SRCP TOPP 1k
RSN SRCN TOPN 1k
CTP TOPP VSS 3p
CTN TOPN VSS 3p

* Clock buffer for 50 ps edges
VCK CKSRC VSS pulse(0 {vdd} 1n 100p 100p 6n 20n)
XMB1P CKB CKSRC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1N CKB CKSRC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2P CLKC CKB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB2N CLKC CKB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Comparator and ready detector
XCMP TOPP TOPN CLKC OUTP OUTN VDD VSS sar_comparator
XRDY OUTP OUTN BP BN RDY FORCE VDD VSS sar_ready
VFORCE FORCE VSS 0

* Estimated loads of ten register cells and wiring
CBP BP VSS 60f
CBN BN VSS 60f
CRDY RDY VSS 70f

.options maxstep=2p
.tran 1p 8n

.control
run

* Decision time at five inputs
* 1 and 10 uV lie on the exponential line at the slow corners, and the result holds with
* reltol 1e-5 and a 0.5 ps step, so they are well above the solver's floor.
set failed = 0
set count = 0
foreach level 1u 10u 100u 1m 10m
  if $count > 0
    alterparam dv = $level
    reset
    run
  end
  let half = v(vdd)[0]/2
  let tclk = -1
  let trdy = -1
  meas tran tclk when v(clkc)=$&half rise=1
  meas tran trdy when v(rdy)=$&half rise=1
  if tclk < 0 or trdy < 0
    echo "regen: no decision at $level V"
    set failed = 1
  else
    let delay = trdy - tclk
    let shown = delay * 1e9
    echo "decision at $level V: $&shown ns"
    set delay_$count = "$&delay"
  end
  let next = $count + 1
  set count = "$&next"
end

* Time constant from the two smallest inputs, checked on the third
if $failed = 0
  let t1 = $delay_0
  let t2 = $delay_1
  let t3 = $delay_2
  let tau = (t1 - t2) / ln(10)
  let tau_ps = tau * 1e12
  let line_error_pct = 100 * abs(t3 - (t2 - tau * ln(10))) / (tau * ln(10))
  echo "tau_ps = $&tau_ps"
  echo "line_error_pct = $&line_error_pct"
else
  echo "regen: failed, no tau"
end
quit
.endc
.end
