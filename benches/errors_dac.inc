* DAC rig of the errors bench

* supply
VDD vdd 0 {vdd}
VSS vss 0 0
VLO lo 0 0

* references and the macro's own decoupling
.include references.inc
XDECOUPLING vrefp vrefn vcm vss sar_decoupling

* sampling clock, buffered
* The sampler holds VCM on the top plates until 2 ns, then they float as after sampling.
VCLK clksrc 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
XCLK1N clkb clksrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLK1P clkb clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLK2N clk clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLK2P clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input at VCM through 100 ohm
RINP vcm vinp 100
RINN vcm vinn 100
XSAMPLER vinp vinn topp topn clk vdd vss sar_sampler

* comparator in reset as the top-plate load
XCOMPARATOR topp topn lo outp outn vdd vss sar_comparator

* both arrays
XCDACP topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vcm vss sar_cdac
XCDACN topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm vss sar_cdac

* 256-unit drivers, P side takes (P, N) and N side takes (N, P)
XDP256 p256 lo clk bp8 vrefp vrefn vcm vdd vss sar_driver weight=256
XDN256 lo p256 clk bn8 vrefp vrefn vcm vdd vss sar_driver weight=256

* other weights held at VCM by their own drivers
XDP128 lo lo clk bp7 vrefp vrefn vcm vdd vss sar_driver weight=128
XDN128 lo lo clk bn7 vrefp vrefn vcm vdd vss sar_driver weight=128
XDP64 lo lo clk bp6 vrefp vrefn vcm vdd vss sar_driver weight=64
XDN64 lo lo clk bn6 vrefp vrefn vcm vdd vss sar_driver weight=64
XDP32 lo lo clk bp5 vrefp vrefn vcm vdd vss sar_driver weight=32
XDN32 lo lo clk bn5 vrefp vrefn vcm vdd vss sar_driver weight=32
XDP16 lo lo clk bp4 vrefp vrefn vcm vdd vss sar_driver weight=16
XDN16 lo lo clk bn4 vrefp vrefn vcm vdd vss sar_driver weight=16
XDP8 lo lo clk bp3 vrefp vrefn vcm vdd vss sar_driver weight=8
XDN8 lo lo clk bn3 vrefp vrefn vcm vdd vss sar_driver weight=8
XDP4 lo lo clk bp2 vrefp vrefn vcm vdd vss sar_driver weight=4
XDN4 lo lo clk bn2 vrefp vrefn vcm vdd vss sar_driver weight=4
XDP2 lo lo clk bp1 vrefp vrefn vcm vdd vss sar_driver weight=2
XDN2 lo lo clk bn1 vrefp vrefn vcm vdd vss sar_driver weight=2
XDP1 lo lo clk bp0 vrefp vrefn vcm vdd vss sar_driver weight=1
XDN1 lo lo clk bn0 vrefp vrefn vcm vdd vss sar_driver weight=1

* decision at 3 ns to the input level, through the register cell's output impedance
* The step stands for RDY. A level between the driver's thresholds leaves it weakly on.
VSTEP pstep 0 pwl(0 0 3n 0 3.1n {level})
RSTEP pstep p256 2k
