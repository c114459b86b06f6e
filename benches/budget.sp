Conversion-time budget
.include ../cells/sar_core.spice

* Loop rig: start control, core and ten register cells with every comparison forced to time out.
* DAC rig: nine register cells, both capacitor arrays with their drivers, and the comparator and
* sampler as top-plate load, each cell captured by its own ready pulse.

* supply and bias
* IBIAS is 5 uA in normal operation, and the bias-end rows set 4.5 and 5.5 uA.
.param ibias=5u
VDD vdd 0 {vdd}
IBIAS vdd ibias {ibias}
VTM1 tm1 0 0
VTM0 tm0 0 0
VTF tforce 0 {vdd}

* references
.include references.inc

* loop rig, a 10 ns sampling phase then one forced conversion
VCLK clk_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
RCLK clk_src clk 50
XCONTROL clk eoc smp clr en vdd 0 sar_control
VIP vip 0 {vcm+0.01}
VIN vin 0 {vcm-0.01}
RIP vip inp 100
RIN vin inn 100
CIP inp 0 3p
CIN inn 0 3p
XCORE inp inn en tm1 tm0 tforce ibias bp bn rdy tout cyc vdd 0 sar_core
XCELL9 bp bn rdy tout cyc en sel8 clr p9 n9 d9 to9 vdd 0 sar_cell
XCELL8 bp bn rdy tout cyc sel8 sel7 clr p8 n8 d8 to8 vdd 0 sar_cell
XCELL7 bp bn rdy tout cyc sel7 sel6 clr p7 n7 d7 to7 vdd 0 sar_cell
XCELL6 bp bn rdy tout cyc sel6 sel5 clr p6 n6 d6 to6 vdd 0 sar_cell
XCELL5 bp bn rdy tout cyc sel5 sel4 clr p5 n5 d5 to5 vdd 0 sar_cell
XCELL4 bp bn rdy tout cyc sel4 sel3 clr p4 n4 d4 to4 vdd 0 sar_cell
XCELL3 bp bn rdy tout cyc sel3 sel2 clr p3 n3 d3 to3 vdd 0 sar_cell
XCELL2 bp bn rdy tout cyc sel2 sel1 clr p2 n2 d2 to2 vdd 0 sar_cell
XCELL1 bp bn rdy tout cyc sel1 sel0 clr p1 n1 d1 to1 vdd 0 sar_cell
XCELL0 bp bn rdy tout cyc sel0 eoc clr p0 n0 d0 to0 vdd 0 sar_cell
* driver inputs, test logic and wiring, estimated
CP9 p9 0 10f
CN9 n9 0 10f
CD9 d9 0 20f
CTO9 to9 0 20f
CP8 p8 0 10f
CN8 n8 0 10f
CD8 d8 0 20f
CTO8 to8 0 20f
CP7 p7 0 10f
CN7 n7 0 10f
CD7 d7 0 20f
CTO7 to7 0 20f
CP6 p6 0 10f
CN6 n6 0 10f
CD6 d6 0 20f
CTO6 to6 0 20f
CP5 p5 0 10f
CN5 n5 0 10f
CD5 d5 0 20f
CTO5 to5 0 20f
CP4 p4 0 10f
CN4 n4 0 10f
CD4 d4 0 20f
CTO4 to4 0 20f
CP3 p3 0 10f
CN3 n3 0 10f
CD3 d3 0 20f
CTO3 to3 0 20f
CP2 p2 0 10f
CN2 n2 0 10f
CD2 d2 0 20f
CTO2 to2 0 20f
CP1 p1 0 10f
CN1 n1 0 10f
CD1 d1 0 20f
CTO1 to1 0 20f
CP0 p0 0 10f
CN0 n0 0 10f
CD0 d0 0 20f
CTO0 to0 0 20f
CBUS_BP bp 0 30f
CBUS_BN bn 0 30f
CBUS_RDY rdy 0 40f
CBUS_CYC cyc 0 40f

* DAC rig, sampler tracking VCM for 3 ns, then nine steps 8 ns apart
VSCK sclk_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
RSCK sclk_src sclk 50
RSIP vcm_src sinp 100
RSIN vcm_src sinn 100
XSAMPLER sinp sinn topp topn sclk vdd 0 sar_sampler
XDACP topp botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 vcm 0 sar_cdac
XDACN topn botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vcm 0 sar_cdac
XDECOUPLING vrefp vrefn vcm 0 sar_decoupling
VCKC ckc 0 0
XCMP topp topn ckc cmpp cmpn vdd 0 sar_comparator
VSEL dsel 0 {vdd}
VCYC dcyc 0 0
VTOUT dtout 0 0
VCLR dclr_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
XDCLRBN dclrb dclr_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDCLRBP dclrb dclr_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDCLRN dclr dclrb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDCLRP dclr dclrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
VHI dhi 0 {vdd}
VLO dlo 0 0
* bit 9, weight 256, P decision
VR9 dr9_src 0 pwl(0 0 5n 0 5.05n {vdd} 5.5n {vdd} 5.55n 0)
XDR9AN dr9b dr9_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDR9AP dr9b dr9_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDR9BN drdy9 dr9b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDR9BP drdy9 dr9b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XDCELL9 dhi dlo drdy9 dtout dcyc dsel dnext9 dclr dp9 dn9 dd9 dto9 vdd 0 sar_cell
XDRVP9 dp9 dn9 dlo botp8 vrefp vrefn vcm vdd 0 sar_driver weight=256
XDRVN9 dn9 dp9 dlo botn8 vrefp vrefn vcm vdd 0 sar_driver weight=256
CDD9 dd9 0 20f
* bit 8, weight 128, N decision
VR8 dr8_src 0 pwl(0 0 13n 0 13.05n {vdd} 13.5n {vdd} 13.55n 0)
XDR8AN dr8b dr8_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDR8AP dr8b dr8_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDR8BN drdy8 dr8b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDR8BP drdy8 dr8b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XDCELL8 dlo dhi drdy8 dtout dcyc dsel dnext8 dclr dp8 dn8 dd8 dto8 vdd 0 sar_cell
XDRVP8 dp8 dn8 dlo botp7 vrefp vrefn vcm vdd 0 sar_driver weight=128
XDRVN8 dn8 dp8 dlo botn7 vrefp vrefn vcm vdd 0 sar_driver weight=128
CDD8 dd8 0 20f
* bit 7, weight 64, P decision
VR7 dr7_src 0 pwl(0 0 21n 0 21.05n {vdd} 21.5n {vdd} 21.55n 0)
XDR7AN dr7b dr7_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDR7AP dr7b dr7_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDR7BN drdy7 dr7b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDR7BP drdy7 dr7b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XDCELL7 dhi dlo drdy7 dtout dcyc dsel dnext7 dclr dp7 dn7 dd7 dto7 vdd 0 sar_cell
XDRVP7 dp7 dn7 dlo botp6 vrefp vrefn vcm vdd 0 sar_driver weight=64
XDRVN7 dn7 dp7 dlo botn6 vrefp vrefn vcm vdd 0 sar_driver weight=64
CDD7 dd7 0 20f
* bit 6, weight 32, N decision
VR6 dr6_src 0 pwl(0 0 29n 0 29.05n {vdd} 29.5n {vdd} 29.55n 0)
XDR6AN dr6b dr6_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDR6AP dr6b dr6_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDR6BN drdy6 dr6b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDR6BP drdy6 dr6b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XDCELL6 dlo dhi drdy6 dtout dcyc dsel dnext6 dclr dp6 dn6 dd6 dto6 vdd 0 sar_cell
XDRVP6 dp6 dn6 dlo botp5 vrefp vrefn vcm vdd 0 sar_driver weight=32
XDRVN6 dn6 dp6 dlo botn5 vrefp vrefn vcm vdd 0 sar_driver weight=32
CDD6 dd6 0 20f
* bit 5, weight 16, P decision
VR5 dr5_src 0 pwl(0 0 37n 0 37.05n {vdd} 37.5n {vdd} 37.55n 0)
XDR5AN dr5b dr5_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDR5AP dr5b dr5_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDR5BN drdy5 dr5b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDR5BP drdy5 dr5b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XDCELL5 dhi dlo drdy5 dtout dcyc dsel dnext5 dclr dp5 dn5 dd5 dto5 vdd 0 sar_cell
XDRVP5 dp5 dn5 dlo botp4 vrefp vrefn vcm vdd 0 sar_driver weight=16
XDRVN5 dn5 dp5 dlo botn4 vrefp vrefn vcm vdd 0 sar_driver weight=16
CDD5 dd5 0 20f
* bit 4, weight 8, N decision
VR4 dr4_src 0 pwl(0 0 45n 0 45.05n {vdd} 45.5n {vdd} 45.55n 0)
XDR4AN dr4b dr4_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDR4AP dr4b dr4_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDR4BN drdy4 dr4b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDR4BP drdy4 dr4b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XDCELL4 dlo dhi drdy4 dtout dcyc dsel dnext4 dclr dp4 dn4 dd4 dto4 vdd 0 sar_cell
XDRVP4 dp4 dn4 dlo botp3 vrefp vrefn vcm vdd 0 sar_driver weight=8
XDRVN4 dn4 dp4 dlo botn3 vrefp vrefn vcm vdd 0 sar_driver weight=8
CDD4 dd4 0 20f
* bit 3, weight 4, P decision
VR3 dr3_src 0 pwl(0 0 53n 0 53.05n {vdd} 53.5n {vdd} 53.55n 0)
XDR3AN dr3b dr3_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDR3AP dr3b dr3_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDR3BN drdy3 dr3b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDR3BP drdy3 dr3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XDCELL3 dhi dlo drdy3 dtout dcyc dsel dnext3 dclr dp3 dn3 dd3 dto3 vdd 0 sar_cell
XDRVP3 dp3 dn3 dlo botp2 vrefp vrefn vcm vdd 0 sar_driver weight=4
XDRVN3 dn3 dp3 dlo botn2 vrefp vrefn vcm vdd 0 sar_driver weight=4
CDD3 dd3 0 20f
* bit 2, weight 2, N decision
VR2 dr2_src 0 pwl(0 0 61n 0 61.05n {vdd} 61.5n {vdd} 61.55n 0)
XDR2AN dr2b dr2_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDR2AP dr2b dr2_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDR2BN drdy2 dr2b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDR2BP drdy2 dr2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XDCELL2 dlo dhi drdy2 dtout dcyc dsel dnext2 dclr dp2 dn2 dd2 dto2 vdd 0 sar_cell
XDRVP2 dp2 dn2 dlo botp1 vrefp vrefn vcm vdd 0 sar_driver weight=2
XDRVN2 dn2 dp2 dlo botn1 vrefp vrefn vcm vdd 0 sar_driver weight=2
CDD2 dd2 0 20f
* bit 1, weight 1, P decision
VR1 dr1_src 0 pwl(0 0 69n 0 69.05n {vdd} 69.5n {vdd} 69.55n 0)
XDR1AN dr1b dr1_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDR1AP dr1b dr1_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDR1BN drdy1 dr1b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDR1BP drdy1 dr1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XDCELL1 dhi dlo drdy1 dtout dcyc dsel dnext1 dclr dp1 dn1 dd1 dto1 vdd 0 sar_cell
XDRVP1 dp1 dn1 dlo botp0 vrefp vrefn vcm vdd 0 sar_driver weight=1
XDRVN1 dn1 dp1 dlo botn0 vrefp vrefn vcm vdd 0 sar_driver weight=1
CDD1 dd1 0 20f

* half supply, for the end of the run
VHALF dhalf 0 {vdd/2}

* The project's reltol of 1e-4 is for the microvolt benches. At tt, 1e-3 moved the margins by at most 0.5%.
.options klu reltol=1e-3
.tran 50p 125n
.control
save v(clk) v(eoc) v(xcore.clkc) v(tout) v(drdy9) v(drdy8) v(drdy7) v(drdy6) v(drdy5) v(drdy4) v(drdy3) v(drdy2) v(drdy1) v(topp) v(topn) v(dhalf)

* stop after EOC
* Nothing after EOC enters a figure, and the idle tail was up to a third of the run. The run ends at EOC, but not
* before the last DAC step has had the same 8 ns as the others. linearize would fill a stopped run's grid up to the
* .tran end, so the raw points are written and the script puts them on the 50 ps grid.
stop when v(eoc) > v(dhalf) when time > 77n
run
wrdata budget.txt v(clk) v(eoc) v(xcore.clkc) v(tout) v(drdy9) v(drdy8) v(drdy7) v(drdy6) v(drdy5) v(drdy4) v(drdy3) v(drdy2) v(drdy1) v(topp) v(topn)
quit
.endc
.end
