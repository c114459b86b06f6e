* DAC rig with decision pulses

* Sampling clock and SMP, buffered
* The sampler holds VCM on the top plates until 20 ns, then they float as after sampling.
vclk clksrc 0 pulse({vdd} 0 20n 100p 100p 1u 2u)
xclk1n clkb clksrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk1p clkb clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk2n clk clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk2p clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input at VCM through 100 ohm
rinp vcm_src vinp 100
rinn vcm_src vinn 100

* Sampler, off after 20 ns
xsampler vinp vinn topp topn clk vdd vss sar_sampler

* Comparator in reset as the top-plate load
vclkc clkcsrc 0 {vdd}
xclkcn clkc clkcsrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkcp clkc clkcsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomparator topp topn clkc outp outn vdd vss sar_comparator

* Reference decoupling of the macro
xdecoupling vrefp vrefn vcm vss sar_decoupling

* Capacitor arrays
xcdacp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vcm vss sar_cdac
xcdacn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm vss sar_cdac

* Drivers, P side takes (P, N) and N side takes (N, P)
xdp256 p256 n256 clk bp8 vrefp vrefn vcm vdd vss sar_driver weight=256
xdn256 n256 p256 clk bn8 vrefp vrefn vcm vdd vss sar_driver weight=256
xdp128 p128 n128 clk bp7 vrefp vrefn vcm vdd vss sar_driver weight=128
xdn128 n128 p128 clk bn7 vrefp vrefn vcm vdd vss sar_driver weight=128
xdp64 p64 n64 clk bp6 vrefp vrefn vcm vdd vss sar_driver weight=64
xdn64 n64 p64 clk bn6 vrefp vrefn vcm vdd vss sar_driver weight=64
xdp32 p32 n32 clk bp5 vrefp vrefn vcm vdd vss sar_driver weight=32
xdn32 n32 p32 clk bn5 vrefp vrefn vcm vdd vss sar_driver weight=32
xdp16 p16 n16 clk bp4 vrefp vrefn vcm vdd vss sar_driver weight=16
xdn16 n16 p16 clk bn4 vrefp vrefn vcm vdd vss sar_driver weight=16
xdp8 p8 n8 clk bp3 vrefp vrefn vcm vdd vss sar_driver weight=8
xdn8 n8 p8 clk bn3 vrefp vrefn vcm vdd vss sar_driver weight=8
xdp4 p4 n4 clk bp2 vrefp vrefn vcm vdd vss sar_driver weight=4
xdn4 n4 p4 clk bn2 vrefp vrefn vcm vdd vss sar_driver weight=4
xdp2 p2 n2 clk bp1 vrefp vrefn vcm vdd vss sar_driver weight=2
xdn2 n2 p2 clk bn1 vrefp vrefn vcm vdd vss sar_driver weight=2
xdp1 p1 n1 clk bp0 vrefp vrefn vcm vdd vss sar_driver weight=1
xdn1 n1 p1 clk bn0 vrefp vrefn vcm vdd vss sar_driver weight=1

* Decision pulses, one weight and one direction at a time every 18 ns
* Each source is inverted by a register-output inverter, so P or N is high for 10 ns.
vsp256 sp256 0 pulse({vdd} 0 30n 100p 100p 10n 1u)
xip256n p256 sp256 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip256p p256 sp256 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsn256 sn256 0 pulse({vdd} 0 48n 100p 100p 10n 1u)
xin256n n256 sn256 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin256p n256 sn256 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsp128 sp128 0 pulse({vdd} 0 66n 100p 100p 10n 1u)
xip128n p128 sp128 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip128p p128 sp128 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsn128 sn128 0 pulse({vdd} 0 84n 100p 100p 10n 1u)
xin128n n128 sn128 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin128p n128 sn128 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsp64 sp64 0 pulse({vdd} 0 102n 100p 100p 10n 1u)
xip64n p64 sp64 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip64p p64 sp64 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsn64 sn64 0 pulse({vdd} 0 120n 100p 100p 10n 1u)
xin64n n64 sn64 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin64p n64 sn64 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsp32 sp32 0 pulse({vdd} 0 138n 100p 100p 10n 1u)
xip32n p32 sp32 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip32p p32 sp32 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsn32 sn32 0 pulse({vdd} 0 156n 100p 100p 10n 1u)
xin32n n32 sn32 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin32p n32 sn32 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsp16 sp16 0 pulse({vdd} 0 174n 100p 100p 10n 1u)
xip16n p16 sp16 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip16p p16 sp16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsn16 sn16 0 pulse({vdd} 0 192n 100p 100p 10n 1u)
xin16n n16 sn16 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin16p n16 sn16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsp8 sp8 0 pulse({vdd} 0 210n 100p 100p 10n 1u)
xip8n p8 sp8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip8p p8 sp8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsn8 sn8 0 pulse({vdd} 0 228n 100p 100p 10n 1u)
xin8n n8 sn8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin8p n8 sn8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsp4 sp4 0 pulse({vdd} 0 246n 100p 100p 10n 1u)
xip4n p4 sp4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip4p p4 sp4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsn4 sn4 0 pulse({vdd} 0 264n 100p 100p 10n 1u)
xin4n n4 sn4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin4p n4 sn4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsp2 sp2 0 pulse({vdd} 0 282n 100p 100p 10n 1u)
xip2n p2 sp2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip2p p2 sp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsn2 sn2 0 pulse({vdd} 0 300n 100p 100p 10n 1u)
xin2n n2 sn2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin2p n2 sn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsp1 sp1 0 pulse({vdd} 0 318n 100p 100p 10n 1u)
xip1n p1 sp1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip1p p1 sp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
vsn1 sn1 0 pulse({vdd} 0 336n 100p 100p 10n 1u)
xin1n n1 sn1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin1p n1 sn1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
