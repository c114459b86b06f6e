* SAR double-tail comparator

.subckt sar_comparator INP INN CLKC OUTP OUTN VDD VSS

* Clock inverter for the latch tail
* drives the 25 fF gate of the latch tail
* drawn as two halves, one at each end of the cell, so the clock wiring is mirrored too
XMCKP CLKB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
XMCKN CLKB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.435 as=0.435 pd=4.16 ps=4.16

* First stage tail
* a switch, so the input pair sets 0.3 to 0.45 ns of integration
* drawn as two halves, one beside each end of the input pair
XMT1 TAIL1 CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16

* Input pair
* 4 um2 per device for 3 mV offset sigma, short and wide for gain
* drawn ABBA in two-finger units of 4 um, with dummies at both ends
XMINP FP INP TAIL1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=4.64 pd=17.16 ps=34.32
XMINN FN INN TAIL1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=4.64 pd=17.16 ps=34.32

* Integrating node reset
* recharges 50 fF within about 0.2 ns at ss
XMRP FP CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN FN CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Integrating capacitance
* 2 by 2 um brings each node to about 40 fF. Every comparison discharges both nodes, and 3 by 3 um cost
* 0.07 pC more a comparison for 15% less noise.
XCFP FP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCFN FN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Latch tail
* The tail limits the current that the latch PMOS drive against XMDP and XMDN until FP and FN have
* fallen. 8 um takes 0.09 pC a comparison less than 16 um. A 4 um tail delayed the decision so much that
* no capture came before the shortest test tap at ff_hot and 8 uA.
XMT2 TAIL2 CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=2.32 pd=9.16 ps=18.32

* Output reset and input devices
* strong against the latch PMOS, which would otherwise set the offset
XMDP OUTP FP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMDN OUTN FN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Cross-coupled latch
* Low-threshold devices keep the latch in strong inversion at ss, -40 C and 1.62 V. Drawn, regeneration
* takes 51 ps at ss_cold and 57 ps at ss_hot, against the limit of 150 ps.
XMLNP OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLNN OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLPP OUTP OUTN TAIL2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMLPN OUTN OUTP TAIL2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Direct output reset
* Clears the outputs as soon as the latch tail turns off, without waiting for the integrating nodes.
XMZP OUTP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZN OUTN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sar_comparator
