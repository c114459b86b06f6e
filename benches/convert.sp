Whole converter at eight DC inputs
.include ../cells/sar_core.spice
.include ../cells/sar_adc.spice

* code centres 1017, 6, 768, 255, 512, 511, 896 and 127, alternating halves
.param vd1=0.7898438 vd2=-0.7898438 vd3=0.4007813 vd4=-0.4007813
.param vd5=0.0007813 vd6=-0.0007813 vd7=0.6007813 vd8=-0.6007813

* supply and timer bias
VDD vdd 0 {vdd}
IBIAS vdd ibias 5u

* references
.include references.inc

* inputs step at each sampling edge, 1 ns edges through 100 ohm
VINP srcp 0 pwl(0 {vcm} 1n {vcm} 2n {vcm+vd1/2} 201n {vcm+vd1/2} 202n {vcm+vd2/2} 401n {vcm+vd2/2}
+ 402n {vcm+vd3/2} 601n {vcm+vd3/2} 602n {vcm+vd4/2} 801n {vcm+vd4/2} 802n {vcm+vd5/2}
+ 1001n {vcm+vd5/2} 1002n {vcm+vd6/2} 1201n {vcm+vd6/2} 1202n {vcm+vd7/2} 1401n {vcm+vd7/2} 1402n {vcm+vd8/2})
VINN srcn 0 pwl(0 {vcm} 1n {vcm} 2n {vcm-vd1/2} 201n {vcm-vd1/2} 202n {vcm-vd2/2} 401n {vcm-vd2/2}
+ 402n {vcm-vd3/2} 601n {vcm-vd3/2} 602n {vcm-vd4/2} 801n {vcm-vd4/2} 802n {vcm-vd5/2}
+ 1001n {vcm-vd5/2} 1002n {vcm-vd6/2} 1201n {vcm-vd6/2} 1202n {vcm-vd7/2} 1401n {vcm-vd7/2} 1402n {vcm-vd8/2})
RINP srcp vinp 100
RINN srcn vinn 100

* clock, test controls and output loads
.include converter.inc

XADC vinp vinn vrefp vrefn vcm clk ibias tm1 tm0 tforce
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 to9 to8 to7 to6 to5 to4 to3 to2 to1 to0 eoc vdd 0 sar_adc

* The project's reltol of 1e-4 is for the microvolt benches. At tt, 1e-3 gave the same codes and 0.3% more power.
.options klu reltol=1e-3
.tran 0.1n 1602n
.control
save v(vdd) v(clk) v(srcp) v(srcn) v(eoc) v(xadc.topp) v(xadc.topn) i(vdd)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(to9) v(to8) v(to7) v(to6) v(to5) v(to4) v(to3) v(to2) v(to1) v(to0)
run
* supply power over the last seven conversions, timer bias included
meas tran ivdd avg i(vdd) from=201n to=1601n
let power_uw = -ivdd*v(vdd)[0]*1e6
echo "power_uw = $&power_uw"
linearize v(clk) v(srcp) v(srcn) v(eoc) v(xadc.topp) v(xadc.topn) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(to9) v(to8) v(to7) v(to6) v(to5) v(to4) v(to3) v(to2) v(to1) v(to0)
wrdata convert.txt v(clk) v(srcp) v(srcn) v(eoc) v(xadc.topp) v(xadc.topn) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(to9) v(to8) v(to7) v(to6) v(to5) v(to4) v(to3) v(to2) v(to1) v(to0)
quit
.endc
.end
