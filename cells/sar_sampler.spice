* SAR top-plate sampler
.subckt sar_sampler VINP VINN TOPP TOPN CLK VDD VSS

* Clock buffers
* One buffer pair serves both sides, so the two gates open on the same edges.
* The first inverter drives both PMOS gates, about 170 fF, at a fan-out near 20, which keeps the CLK pin load near 10 fF.
* Its edges take 0.26 ns at ss_cold, a small part of the 45 ns sampling phase.
* The second inverter drives both NMOS gates, about 30 fF, and turns the NMOS off one gate delay after the PMOS.
xb1n clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xb1p clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xb2n clkd clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb2p clkd clkb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* Positive side
* Wells stay at VDD, since a well tied to the signal is forward biased during conversion at 125 C.
* Sized at mid-scale, 0.9 V at ss_cold and 1.62 V, where both devices are weakest. NMOS 6 um and PMOS 24 um
* give about 1 kohm together, a time constant near 4.3 ns into 3.8 pF with the 100 ohm source.
* The PMOS length is the low-threshold device's minimum.
xsnp VINP clkd TOPP VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xspp VINP clkb TOPP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Negative side
xsnn VINN clkd TOPN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xspn VINN clkb TOPN VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends sar_sampler
