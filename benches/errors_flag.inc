* Flag rig of the errors bench

* supply, bias and test controls
* The test tap is tap = 0 to 3 for TM = 00 to 11. TFORCE holds the decided comparator off and
* falls in 30 ps at the release time.
VDD vdd 0 {vdd}
IBIAS vdd ibias {ibias}
VTM1 tm1 0 {tap > 1.5 ? vdd : 0}
VTM0 tm0 0 {(tap == 1 || tap == 3) ? vdd : 0}
VTF tforce 0 pwl(0 {vdd} {release} {vdd} {release+3e-11} 0)

* clear until 0.3 ns, then enable at 0.5 ns, both through two inverters
VCL clr_src 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
XCLBN clrb clr_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCLBP clrb clr_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCLDN clr clrb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCLDP clr clrb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
VEN en_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
XENBN enb en_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XENBP enb en_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XENDN en enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XENDP en enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* 20 mV through the top-plate impedance, so that bit 9 has decided long before the release
VIP vip 0 {vcm+0.01}
VIN vin 0 {vcm-0.01}
RIP vip inp 100
RIN vin inn 100
CIP inp 0 3p
CIN inn 0 3p

* core and bit 9
XCORE inp inn en tm1 tm0 tforce ibias bp bn rdy tout cyc vdd 0 sar_core
XCELL9 bp bn rdy tout cyc en sel8 clr p9 n9 d9 to9 vdd 0 sar_cell

* bit 9's drivers and test logic, nine more register cells and wiring, estimated
CP9 p9 0 50f
CN9 n9 0 50f
CD9 d9 0 20f
CTO9 to9 0 20f
CSEL sel8 0 5f
CBP bp 0 60f
CBN bn 0 60f
CRDY rdy 0 70f
* TOUT at 38 fF as in the core rig, which gives the converter's CLKC-high time at tt
CTOUT tout 0 38f
CCYC cyc 0 60f
CCLR clr 0 60f
