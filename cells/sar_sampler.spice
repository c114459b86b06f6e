* SAR top-plate sampler
.subckt sar_sampler VINP VINN TOPP TOPN CLK VDD VSS

* Clock buffers
* One buffer pair serves both sides, so the two gates open on the same edges.
* The first inverter drives both PMOS gates, about 100 fF.
xb1n clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb1p clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xb2n clkd clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2p clkd clkb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Positive side
* Wells stay at VDD, since a well tied to the signal is forward biased during conversion at 125 C.
* NMOS 4 um for 0.3 kohm near 0.5 V and PMOS 16 um for 0.4 kohm near 1.3 V at ss_cold
xsnp VINP clkd TOPP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspp VINP clkb TOPP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Negative side
xsnn VINN clkd TOPN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspn VINN clkb TOPN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends sar_sampler
