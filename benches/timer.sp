Timer taps and settle delay
* supplies and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias 5u
* comparator clock through a buffer
VCK ckin 0 pulse(0 {vdd} 1n 50p 50p 12n 25n)
XMB1N ckb ckin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1P ckb ckin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2N clkc ckb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB2P clkc ckb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
VTM1 tm1 0 0
VTM0 tm0 0 0
XT clkc tm1 tm0 ibias tout settled vdd 0 sar_timer
CL tout 0 20f
.tran 5p 25n
.control
let tm = 0
while tm < 4
  if tm = 1
    alter VTM0 dc = 1.8
  end
  if tm = 2
    alter VTM0 dc = 0
    alter VTM1 dc = 1.8
  end
  if tm = 3
    alter VTM0 dc = 1.8
  end
  run
  let half = v(vdd)[0]/2
  meas tran tdel trig v(clkc) val=half rise=1 targ v(tout) val=half rise=1
  meas tran tset trig v(clkc) val=half fall=1 targ v(settled) val=half rise=1
  let td = tdel*1e9
  let ts = tset*1e9
  echo "timeout_ns_tm$&tm = $&td"
  echo "settle_ns_tm$&tm = $&ts"
  let tm = tm + 1
end
quit
.endc
.end
