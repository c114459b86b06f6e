Supply charge of each block over one conversion
* The top level of sar_adc written out, with each block fed from VDD through its own 0 V source.
* tests/test_supply.py holds the wiring to cells/sar_adc.spice and cells/sar_core.spice.

* one input, code 768
.param vd=0.4007813

* supply and timer bias
VDD vdd 0 {vdd}
VSCONTROL vdd vdd_control 0
VSSAMPLER vdd vdd_sampler 0
VSCOMPARATOR vdd vdd_comparator 0
VSREADY vdd vdd_ready 0
VSTIMER vdd vdd_timer 0
VSLOOPGATE vdd vdd_loopgate 0
VSCELLS vdd vdd_cells 0
VSDRIVERS vdd vdd_drivers 0
VSBIAS vdd vdd_bias 0
IBIAS vdd_bias ibias 5u

* references
.include references.inc

* input steps 1 ns into the sampling phase, so the operating point is that of the convert bench
VINP srcp 0 pwl(0 {vcm} 1n {vcm} 2n {vcm+vd/2})
VINN srcn 0 pwl(0 {vcm} 1n {vcm} 2n {vcm-vd/2})
* through 100 ohm
RINP srcp vinp 100
RINN srcn vinn 100

* clock, test controls and output loads
.include converter.inc

* start control and sampler
XCONTROL clk eoc smp clr en vdd_control 0 sar_control
XSAMPLER vinp vinn topp topn clk vdd_sampler 0 sar_sampler

* reference decoupling
XDECOUPLING vrefp vrefn vcm 0 sar_decoupling

* capacitor arrays
XDACP topp botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 vcm 0 sar_cdac
XDACN topn botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vcm 0 sar_cdac

* comparator core
XCMP topp topn clkc outp outn vdd_comparator 0 sar_comparator
XRDY outp outn bp bn rdy force vdd_ready 0 sar_ready
XTMR clkc rdy tm1 tm0 ibias tout settled vdd_timer 0 sar_timer
XLOOP en tforce rdy tout settled clkc cyc force vdd_loopgate 0 sar_loopgate
C_WIRE_CLKC clkc 0 8f
C_WIRE_RDY_LOOP rdy 0 4f
C_WIRE_RDY_TIMER rdy 0 4f
C_WIRE_FORCE force 0 2f

* register cells, MSB first
XCELL9 bp bn rdy tout cyc en sel8 clr p9 n9 d9 to9 vdd_cells 0 sar_cell
XCELL8 bp bn rdy tout cyc sel8 sel7 clr p8 n8 d8 to8 vdd_cells 0 sar_cell
XCELL7 bp bn rdy tout cyc sel7 sel6 clr p7 n7 d7 to7 vdd_cells 0 sar_cell
XCELL6 bp bn rdy tout cyc sel6 sel5 clr p6 n6 d6 to6 vdd_cells 0 sar_cell
XCELL5 bp bn rdy tout cyc sel5 sel4 clr p5 n5 d5 to5 vdd_cells 0 sar_cell
XCELL4 bp bn rdy tout cyc sel4 sel3 clr p4 n4 d4 to4 vdd_cells 0 sar_cell
XCELL3 bp bn rdy tout cyc sel3 sel2 clr p3 n3 d3 to3 vdd_cells 0 sar_cell
XCELL2 bp bn rdy tout cyc sel2 sel1 clr p2 n2 d2 to2 vdd_cells 0 sar_cell
XCELL1 bp bn rdy tout cyc sel1 sel0 clr p1 n1 d1 to1 vdd_cells 0 sar_cell
XCELL0 bp bn rdy tout cyc sel0 eoc clr p0 n0 d0 to0 vdd_cells 0 sar_cell

* bottom-plate drivers
XDRVP9 p9 n9 smp botp8 vrefp vrefn vcm vdd_drivers 0 sar_driver weight=256
XDRVN9 n9 p9 smp botn8 vrefp vrefn vcm vdd_drivers 0 sar_driver weight=256
XDRVP8 p8 n8 smp botp7 vrefp vrefn vcm vdd_drivers 0 sar_driver weight=128
XDRVN8 n8 p8 smp botn7 vrefp vrefn vcm vdd_drivers 0 sar_driver weight=128
XDRVP7 p7 n7 smp botp6 vrefp vrefn vcm vdd_drivers 0 sar_driver weight=64
XDRVN7 n7 p7 smp botn6 vrefp vrefn vcm vdd_drivers 0 sar_driver weight=64
XDRVP6 p6 n6 smp botp5 vrefp vrefn vcm vdd_drivers 0 sar_driver weight=32
XDRVN6 n6 p6 smp botn5 vrefp vrefn vcm vdd_drivers 0 sar_driver weight=32
XDRVP5 p5 n5 smp botp4 vrefp vrefn vcm vdd_drivers 0 sar_driver weight=16
XDRVN5 n5 p5 smp botn4 vrefp vrefn vcm vdd_drivers 0 sar_driver weight=16
XDRVP4 p4 n4 smp botp3 vrefp vrefn vcm vdd_drivers 0 sar_driver weight=8
XDRVN4 n4 p4 smp botn3 vrefp vrefn vcm vdd_drivers 0 sar_driver weight=8
XDRVP3 p3 n3 smp botp2 vrefp vrefn vcm vdd_drivers 0 sar_driver weight=4
XDRVN3 n3 p3 smp botn2 vrefp vrefn vcm vdd_drivers 0 sar_driver weight=4
XDRVP2 p2 n2 smp botp1 vrefp vrefn vcm vdd_drivers 0 sar_driver weight=2
XDRVN2 n2 p2 smp botn1 vrefp vrefn vcm vdd_drivers 0 sar_driver weight=2
XDRVP1 p1 n1 smp botp0 vrefp vrefn vcm vdd_drivers 0 sar_driver weight=1
XDRVN1 n1 p1 smp botn0 vrefp vrefn vcm vdd_drivers 0 sar_driver weight=1

* estimated wire loads of the shared loop nets
C_WIRE_BP bp 0 30f
C_WIRE_BN bn 0 30f
C_WIRE_RDY rdy 0 40f
C_WIRE_TOUT tout 0 30f
C_WIRE_CYC cyc 0 40f
C_WIRE_CLR clr 0 40f
C_WIRE_SMP smp 0 50f

* reltol as the convert bench
* KLU found no operating point for this deck, with its 0 V sources, where the default solver finds one at once.
.options reltol=1e-3
.tran 0.1n 252n
.control
save v(clk) v(eoc) i(vdd) i(vscontrol) i(vssampler) i(vscomparator) i(vsready) i(vstimer)
+ i(vsloopgate) i(vscells) i(vsdrivers) i(vsbias)
run
* every time point, so that no edge's current falls between samples
wrdata supply.txt v(clk) v(eoc) i(vdd) i(vscontrol) i(vssampler) i(vscomparator) i(vsready) i(vstimer)
+ i(vsloopgate) i(vscells) i(vsdrivers) i(vsbias)
quit
.endc
.end
