Comparator input offset by binary search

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
VCK CKSRC VSS pulse(0 {vdd} 0.5n 100p 100p 3n 20n)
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

.options maxstep=5p
.tran 2p 3.6n

.control
run

* Search from -50 to 50 mV in 13 steps, about 12 uV at the end
set low = -50m
set high = 50m
set failed = 0
set step = 0
while $step < 13
  if $step > 0
    let middle = ($low + $high) / 2
    set level = "$&middle"
    alterparam dv = $level
    reset
    run
  else
    set level = 0
  end
  let half = v(vdd)[0]/2
  let bp_end = -1
  let bn_end = -1
  meas tran bp_end find v(bp) at=3.5n
  meas tran bn_end find v(bn) at=3.5n
  if bp_end > half and bn_end < half
    set high = $level
  else
    if bn_end > half and bp_end < half
      set low = $level
    else
      echo "offset: no clean decision at $level V"
      set failed = 1
      break
    end
  end
  let next = $step + 1
  set step = "$&next"
end

* Offset is the input at which the decision flips
if $failed = 0
  let offset_mv = 1000 * ($low + $high) / 2
  if offset_mv > 49 or offset_mv < -49
    echo "offset: search reached the end of its range, no offset"
  else
    echo "offset_mv = $&offset_mv"
  end
else
  echo "offset: failed, no offset"
end
quit
.endc
.end
