* Core rig of the errors bench

* supply, bias and test controls
* The test tap is tap = 0 to 3 for TM = 00 to 11, and force holds TFORCE high.
VDD vdd 0 {vdd}
IBIAS vdd ibias {ibias}
VTM1 tm1 0 {tap > 1.5 ? vdd : 0}
VTM0 tm0 0 {(tap == 1 || tap == 3) ? vdd : 0}
VTF tforce 0 {force * vdd}

* enable through the start control's last stage
VEN en_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
XENBN enb en_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XENBP enb en_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XENDN en enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XENDP en enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* input difference dv + fine through the top-plate impedance
* The later runs add fine to the bisected dv, since a control variable keeps only six digits.
VIP vip 0 {vcm+(dv+fine)/2}
VIN vin 0 {vcm-(dv+fine)/2}
RIP vip inp 100
RIN vin inn 100
CIP inp 0 3p
CIN inn 0 3p

XDUT inp inn en tm1 tm0 tforce ibias bp bn rdy tout cyc vdd 0 sar_core

* ten register cells and wiring, estimated
CBP bp 0 60f
CBN bn 0 60f
CRDY rdy 0 70f
* TOUT at 38 fF gives the converter's CLKC-high time and TOUT-to-CLKC delay at tt. The estimate of
* 50 fF made every time-out and tap about 20 ps longer than in the converter.
CTOUT tout 0 38f
CCYC cyc 0 60f

* settle ramp starts discharged
* With IBIAS at zero the settle ramp's keeper makes it bistable at the operating point, and
* leakage alone picked the undischarged state in the drawn timer, so the first comparison never began.
.nodeset v(xdut.xtmr.ramps)=0
