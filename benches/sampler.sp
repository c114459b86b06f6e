SAR sampler settling and hold droop

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* References through 1 ohm with 1 nF decoupling
vrefpsrc refpsrc 0 {vrefp}
rrefp refpsrc vrefp 1
crefp vrefp 0 1n
vrefnsrc refnsrc 0 {vrefn}
rrefn refnsrc vrefn 1
crefn vrefn 0 1n
vvcmsrc vcmsrc 0 {vcm}
rvcm vcmsrc vcm 1
cvcm vcm 0 1n

* Sampling clock, 50 ns high every 200 ns, buffered
vclk clksrc 0 pulse({vdd} 0 50n 100p 100p 150n 200n)
xclk1n clkb clksrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk1p clkb clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk2n clk clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk2p clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Full-scale input through 100 ohm with 1 ns edges
* Each sample starts from the opposite extreme, and the input returns to VCM while the top plates hold.
vinpsrc inpsrc 0 pwl(0 0.5 51n 0.5 52n 0.9 200n 0.9 201n 1.3 251n 1.3 252n 0.9 400n 0.9 401n 0.5 451n 0.5 452n 0.9)
vinnsrc innsrc 0 pwl(0 1.3 51n 1.3 52n 0.9 200n 0.9 201n 0.5 251n 0.5 252n 0.9 400n 0.9 401n 1.3 451n 1.3 452n 0.9)
rinp inpsrc vinp 100
rinn innsrc vinn 100

* Sampler
xsampler vinp vinn topp topn clk vdd vss sar_sampler

* Comparator in reset
vclkc clkcsrc 0 {vdd}
xclkcn clkc clkcsrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkcp clkc clkcsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomparator topp topn clkc outp outn vdd vss sar_comparator

* Capacitor arrays
xcdacp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vcm vss sar_cdac
xcdacn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm vss sar_cdac

* Drivers at VCM, no decision
xdp256 vss vss clk bp8 vrefp vrefn vcm vdd vss sar_driver weight=256
xdn256 vss vss clk bn8 vrefp vrefn vcm vdd vss sar_driver weight=256
xdp128 vss vss clk bp7 vrefp vrefn vcm vdd vss sar_driver weight=128
xdn128 vss vss clk bn7 vrefp vrefn vcm vdd vss sar_driver weight=128
xdp64 vss vss clk bp6 vrefp vrefn vcm vdd vss sar_driver weight=64
xdn64 vss vss clk bn6 vrefp vrefn vcm vdd vss sar_driver weight=64
xdp32 vss vss clk bp5 vrefp vrefn vcm vdd vss sar_driver weight=32
xdn32 vss vss clk bn5 vrefp vrefn vcm vdd vss sar_driver weight=32
xdp16 vss vss clk bp4 vrefp vrefn vcm vdd vss sar_driver weight=16
xdn16 vss vss clk bn4 vrefp vrefn vcm vdd vss sar_driver weight=16
xdp8 vss vss clk bp3 vrefp vrefn vcm vdd vss sar_driver weight=8
xdn8 vss vss clk bn3 vrefp vrefn vcm vdd vss sar_driver weight=8
xdp4 vss vss clk bp2 vrefp vrefn vcm vdd vss sar_driver weight=4
xdn4 vss vss clk bn2 vrefp vrefn vcm vdd vss sar_driver weight=4
xdp2 vss vss clk bp1 vrefp vrefn vcm vdd vss sar_driver weight=2
xdn2 vss vss clk bn1 vrefp vrefn vcm vdd vss sar_driver weight=2
xdp1 vss vss clk bp0 vrefp vrefn vcm vdd vss sar_driver weight=1
xdn1 vss vss clk bn0 vrefp vrefn vcm vdd vss sar_driver weight=1

.tran 10p 600n
.save v(topp) v(topn) v(inpsrc) v(innsrc)

.control
run
let lsb = 1.5625e-3
let vd = v(topp) - v(topn)
let vs = v(inpsrc) - v(innsrc)
let settlemax = 0
let pedestalmax = 0
let droopmax = 0
let settletimemax = 0
let settlefailures = 0
echo "Measuring settling at the end of each 45 ns sampling phase"

* Settling error against the source, 45 ns after CLK rises
foreach edge 200 400
  let tsettle = $edge * 1e-9 + 45.1e-9
  let tlast = $edge * 1e-9 + 49.9e-9
  let thold = $edge * 1e-9 + 52.5e-9
  meas tran held find vd at=$&tsettle
  meas tran source find vs at=$&tsettle
  let error = (held - source) / lsb
  echo "sample at $edge ns: source $&source V, settling error $&error LSB"
  if abs(error) > settlemax
    let settlemax = abs(error)
  end

* Time to settle within 1/4 LSB, for the margin
  let tstart = $edge * 1e-9
  let verr = abs(vd - vs) / lsb
  let tin = -1
  meas tran tin when verr=0.25 cross=last from=$&tstart to=$&tsettle
  if tin < 0
    echo "FAILED sample at $edge ns: no settling time found"
    let settlefailures = settlefailures + 1
  else
    let settletime = (tin - tstart) * 1e9
    echo "sample at $edge ns: within 1/4 LSB after $&settletime ns"
    if settletime > settletimemax
      let settletimemax = settletime
    end
  end

* Step left by the opening gates
  meas tran before find vs at=$&tlast
  meas tran after find vd at=$&thold
  let pedestal = (after - before) / lsb
  echo "sample at $edge ns: pedestal $&pedestal LSB after the gates open"
  if abs(pedestal) > pedestalmax
    let pedestalmax = abs(pedestal)
  end
end

* Hold droop of each top plate over the hold
echo "Measuring hold droop at both input extremes"
foreach edge 0 200 400
  let tstart = $edge * 1e-9 + 52.5e-9
  let tend = $edge * 1e-9 + 199.9e-9
  foreach plate topp topn
    meas tran vstart find v($plate) at=$&tstart
    meas tran vend find v($plate) at=$&tend
    let droop = (vend - vstart) * 1e3
    echo "hold after $edge ns, $plate at $&vstart V: droop $&droop mV"
    if abs(droop) > droopmax
      let droopmax = abs(droop)
    end
  end
end

echo "settle_error_lsb = $&settlemax"
echo "pedestal_lsb = $&pedestalmax"
if settlefailures = 0
  echo "settle_time_ns = $&settletimemax"
else
  echo "settle_time_ns not measured: $&settlefailures samples failed"
end
echo "hold_droop_mv = $&droopmax"
quit
.endc
.end
