Comparator regeneration time constant

.param dv=0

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
* Figures start failed, and values that outlive a run are kept as variables
set tau_ps = -1
set line_error_pct = 1000
set failed = 0

* Balance point, bisected from +-5 mV to 0.1 uV
* A positive difference must set BP, a negative one BN, and each run says which.
set low = -5e-3
set high = 5e-3
set step = 0
while $step < 18
  if $step = 0
    set trial = $high
  else
    if $step = 1
      set trial = $low
    else
      let middle = ($low + $high) / 2
      set trial = "$&middle"
    end
  end
  alterparam dv = $trial
  reset
  run
  let half = v(vdd)[0]/2
  let bp_end = -1
  let bn_end = -1
  meas tran bp_end find v(bp) at=7n
  meas tran bn_end find v(bn) at=7n
  set decision = 0
  if bp_end > half and bn_end < half
    set decision = 1
  end
  if bn_end > half and bp_end < half
    set decision = -1
  end
  if $decision = 0
    echo "regen: no clean decision at $trial V"
    set failed = 1
    break
  end
  if $step = 0 and $decision < 0
    echo "regen: +5 mV set BN, the wrong polarity"
    set failed = 1
    break
  end
  if $step = 1 and $decision > 0
    echo "regen: -5 mV set BP, the wrong polarity"
    set failed = 1
    break
  end
  if $step > 1
    if $decision > 0
      set high = $trial
    else
      set low = $trial
    end
  end
  let next = $step + 1
  set step = "$&next"
end
let balance = ($low + $high) / 2
set balance = "$&balance"
let balance_uv = $balance * 1e6
echo "balance point: $&balance_uv uV"

* Decision time on each side of the balance point
* Each decision must take the side of its input, and 1 and 10 uV lie above the solver's floor.
set count = 0
foreach side 1 -1
  foreach level 1e-6 1e-5 1e-4
    if $failed = 0
      let trial = $balance + $side * $level
      set trial = "$&trial"
      alterparam dv = $trial
      reset
      run
      let half = v(vdd)[0]/2
      let tclk = -1
      let trdy = -1
      let bp_end = -1
      let bn_end = -1
      meas tran tclk when v(clkc)=$&half rise=1
      meas tran trdy when v(rdy)=$&half rise=1
      meas tran bp_end find v(bp) at=7n
      meas tran bn_end find v(bn) at=7n
      if tclk < 0 or trdy < tclk
        echo "regen: no decision at $level V from balance, side $side"
        set failed = 1
      end
      if $side > 0 and bp_end < half
        echo "regen: BP did not set at $level V above balance"
        set failed = 1
      end
      if $side < 0 and bn_end < half
        echo "regen: BN did not set at $level V below balance"
        set failed = 1
      end
      let delay = trdy - tclk
      let shown = delay * 1e9
      echo "decision at $level V, side $side: $&shown ns"
      set delay_$count = "$&delay"
      let next = $count + 1
      set count = "$&next"
    end
  end
end

* Time constant from 1 and 10 uV, checked at 100 uV, worse side
if $failed = 0
  let tau_p = ($delay_0 - $delay_1) / ln(10)
  let tau_n = ($delay_3 - $delay_4) / ln(10)
  let error_p = 100 * abs($delay_2 - ($delay_1 - tau_p * ln(10))) / (tau_p * ln(10))
  let error_n = 100 * abs($delay_5 - ($delay_4 - tau_n * ln(10))) / (tau_n * ln(10))
  let tau_p_ps = tau_p * 1e12
  let tau_n_ps = tau_n * 1e12
  echo "tau from the positive side: $&tau_p_ps ps, line error $&error_p %"
  echo "tau from the negative side: $&tau_n_ps ps, line error $&error_n %"
  let worst_error = error_p
  if error_n > error_p
    let worst_error = error_n
  end
  set line_error_pct = "$&worst_error"
  if tau_p > 0 and tau_n > 0 and worst_error <= 10
    let worst_tau = tau_p_ps
    if tau_n_ps > tau_p_ps
      let worst_tau = tau_n_ps
    end
    set tau_ps = "$&worst_tau"
  end
end

* Only a straight line gives a time constant
if $tau_ps > 0
  echo "tau_ps = $tau_ps"
else
  echo "regen: decision time is not a straight line in ln(input), so no tau"
end
echo "line_error_pct = $line_error_pct"
quit
.endc
.end
