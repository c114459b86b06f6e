Time-out flags of early decisions at a short tap
.include ../cells/sar_core.spice

* Two rigs of the core and ten register cells convert an input held 1 mV above and 1 mV
* below zero at a short test tap. Every comparison decides within about 2 ns of CLKC
* rising, well before the tap, so every bit must be captured on its side and every flag stay
* clear. The drawn comparator balances within about 0.11 mV of zero (capture bench), so both
* inputs lie at least 0.89 mV from the balance point.
.param level=1m
.param tap=1
.param ibias=3u

* supply, bias and test controls
VDD vdd 0 {vdd}
VTM1 tm1 0 {tap > 1.5 ? vdd : 0}
VTM0 tm0 0 {(tap == 1 || tap == 3) ? vdd : 0}
VTF tforce 0 0

* clear once, then enable, both driven as in the start control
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

* one rig: input through the top-plate impedance, core, register chain and its loads
.subckt tapflag_rig VIP VIN EN CLR TM1 TM0 TFORCE RDY TOUT CYC EOC D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ TO9 TO8 TO7 TO6 TO5 TO4 TO3 TO2 TO1 TO0 VDD VSS ibias=3u
IBIAS VDD BIAS {ibias}
RIP VIP INP 100
RIN VIN INN 100
CIP INP VSS 3p
CIN INN VSS 3p
XCORE INP INN EN TM1 TM0 TFORCE BIAS BP BN RDY TOUT CYC VDD VSS sar_core
XCELL9 BP BN RDY TOUT CYC EN SEL8 CLR P9 N9 D9 TO9 VDD VSS sar_cell
XCELL8 BP BN RDY TOUT CYC SEL8 SEL7 CLR P8 N8 D8 TO8 VDD VSS sar_cell
XCELL7 BP BN RDY TOUT CYC SEL7 SEL6 CLR P7 N7 D7 TO7 VDD VSS sar_cell
XCELL6 BP BN RDY TOUT CYC SEL6 SEL5 CLR P6 N6 D6 TO6 VDD VSS sar_cell
XCELL5 BP BN RDY TOUT CYC SEL5 SEL4 CLR P5 N5 D5 TO5 VDD VSS sar_cell
XCELL4 BP BN RDY TOUT CYC SEL4 SEL3 CLR P4 N4 D4 TO4 VDD VSS sar_cell
XCELL3 BP BN RDY TOUT CYC SEL3 SEL2 CLR P3 N3 D3 TO3 VDD VSS sar_cell
XCELL2 BP BN RDY TOUT CYC SEL2 SEL1 CLR P2 N2 D2 TO2 VDD VSS sar_cell
XCELL1 BP BN RDY TOUT CYC SEL1 SEL0 CLR P1 N1 D1 TO1 VDD VSS sar_cell
XCELL0 BP BN RDY TOUT CYC SEL0 EOC CLR P0 N0 D0 TO0 VDD VSS sar_cell
* two driver inputs on each P and N, test logic on each D and TO, estimated
CP9 P9 VSS 50f
CN9 N9 VSS 50f
CP8 P8 VSS 50f
CN8 N8 VSS 50f
CP7 P7 VSS 50f
CN7 N7 VSS 50f
CP6 P6 VSS 50f
CN6 N6 VSS 50f
CP5 P5 VSS 50f
CN5 N5 VSS 50f
CP4 P4 VSS 50f
CN4 N4 VSS 50f
CP3 P3 VSS 50f
CN3 N3 VSS 50f
CP2 P2 VSS 50f
CN2 N2 VSS 50f
CP1 P1 VSS 50f
CN1 N1 VSS 50f
CP0 P0 VSS 50f
CN0 N0 VSS 50f
CD9 D9 VSS 20f
CD8 D8 VSS 20f
CD7 D7 VSS 20f
CD6 D6 VSS 20f
CD5 D5 VSS 20f
CD4 D4 VSS 20f
CD3 D3 VSS 20f
CD2 D2 VSS 20f
CD1 D1 VSS 20f
CD0 D0 VSS 20f
CTO9 TO9 VSS 20f
CTO8 TO8 VSS 20f
CTO7 TO7 VSS 20f
CTO6 TO6 VSS 20f
CTO5 TO5 VSS 20f
CTO4 TO4 VSS 20f
CTO3 TO3 VSS 20f
CTO2 TO2 VSS 20f
CTO1 TO1 VSS 20f
CTO0 TO0 VSS 20f
* shared bus wiring of the top level
CBP BP VSS 30f
CBN BN VSS 30f
CRDY RDY VSS 40f
CTOUT TOUT VSS 30f
CCYC CYC VSS 40f
.ends tapflag_rig

* rig A above zero, rig B below
VIPA vipa 0 {vcm+level/2}
VINA vina 0 {vcm-level/2}
VIPB vipb 0 {vcm-level/2}
VINB vinb 0 {vcm+level/2}
XA vipa vina en clr tm1 tm0 tforce rdya touta cyca eoca
+ d9a d8a d7a d6a d5a d4a d3a d2a d1a d0a to9a to8a to7a to6a to5a to4a to3a to2a to1a to0a vdd 0 tapflag_rig ibias={ibias}
XB vipb vinb en clr tm1 tm0 tforce rdyb toutb cycb eocb
+ d9b d8b d7b d6b d5b d4b d3b d2b d1b d0b to9b to8b to7b to6b to5b to4b to3b to2b to1b to0b vdd 0 tapflag_rig ibias={ibias}

* Ten cycles at 3 uA take about 100 ns at ss_cold. reltol 1e-3 as in the loop bench, since no
* decision here comes near the balance point.
.options klu reltol=1e-3
.tran 50p 150n
.control
save v(vdd) v(rdya) v(touta) v(eoca) v(rdyb) v(toutb) v(eocb) v(xa.xcore.clkc) v(xb.xcore.clkc)
+ v(d9a) v(to9a) v(d8a) v(to8a) v(d7a) v(to7a) v(d6a) v(to6a) v(d5a) v(to5a) v(d4a) v(to4a) v(d3a) v(to3a) v(d2a) v(to2a) v(d1a) v(to1a) v(d0a) v(to0a)
+ v(d9b) v(to9b) v(d8b) v(to8b) v(d7b) v(to7b) v(d6b) v(to6b) v(d5b) v(to5b) v(d4b) v(to4b) v(d3b) v(to3b) v(d2b) v(to2b) v(d1b) v(to1b) v(d0b) v(to0b)
run
let half = v(vdd)[0]/2
let last = length(v(vdd))-1

* first decision and first CLKC fall of each rig, preset to fail
foreach rig a b
  set clkc_node = "x{$rig}.xcore.clkc"
  set rdy_node = "rdy{$rig}"
  let ready = -1
  let clkc_fall = -1
  meas tran ready trig v($clkc_node) val=half rise=1 targ v($rdy_node) val=half rise=1
  meas tran clkc_fall trig v($clkc_node) val=half rise=1 targ v($clkc_node) val=half fall=1
  let ready_ns = 1e9 * ready
  let clkc_fall_ns = 1e9 * clkc_fall
  echo "tapflag: rig $rig, bit 9 RDY $&ready_ns ns and CLKC falling $&clkc_fall_ns ns after CLKC rose"
end

* every bit on its side and every flag clear, preset to fail
let errors = 1
let count = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  set want_d = 1
  foreach rig a b
    set d_node = "d{$bit}{$rig}"
    set to_node = "to{$bit}{$rig}"
    if (v($d_node)[last] > half) <> $want_d
      echo "tapflag: rig $rig bit $bit, D is not $want_d"
      let count = count + 1
    end
    if v($to_node)[last] > half
      echo "tapflag: rig $rig bit $bit, TO is set"
      let count = count + 1
    end
    set want_d = 0
  end
end
foreach rig a b
  set eoc_node = "eoc{$rig}"
  if v($eoc_node)[last] < half
    echo "tapflag: rig $rig, no EOC"
    let count = count + 1
  end
end
let errors = count
echo "tapflag_errors = $&errors"
quit
.endc
.end
