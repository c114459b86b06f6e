Race between a decision and the time-out
.include ../cells/sar_core.spice

* A decided comparator is held off by TFORCE, and the time at which TFORCE falls is set,
* so that RDY reaches any point of the race at every corner whatever the comparator's speed.
* A first run holds TFORCE through the comparison and gives the time-out. Each side of the input,
* above and then below, is then raced on its own. A release 0.5 ns before the time-out, after the
* comparator has decided, gives the delay from release to RDY, and so the release that puts RDY on
* TOUT. Four runs bisect the capture edge, where the cell's capture latch starts from its balance,
* and one run releases late enough for RDY to follow TOUT. Each side must reach a capture, a
* refusal and an RDY within 50 ps of TOUT. Every run checks bit 9's capture nodes, outputs and
* drivers at the end of the settle window, and that the next comparison leaves them alone.
.param dv=20m
.param release=1
.param tap=1
.param ibias=5u

* supply, bias and test controls
* The test tap TM = tap and IBIAS up to the production test's 8 uA set the time-out.
VDD vdd 0 {vdd}
IBIAS vdd ibias {ibias}
VTM1 tm1 0 {tap > 1.5 ? vdd : 0}
VTM0 tm0 0 {(tap == 1 || tap == 3) ? vdd : 0}
* TFORCE falls in 30 ps at the release time
VTF tforce 0 pwl(0 {vdd} {release} {vdd} {release+3e-11} 0)
VLO lo 0 0

* references and the macro's own decoupling
.include references.inc
XDECOUPLING vrefp vrefn vcm 0 sar_decoupling

* 4 ns sampling phase, then one conversion
VCLK clk_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
RCLK clk_src clk 50
XCONTROL clk lo smp clr en vdd 0 sar_control

* input through 100 ohm, 20 mV so that bit 9 has decided long before the release
VINP srcp 0 {vcm+dv/2}
VINN srcn 0 {vcm-dv/2}
RINP srcp vinp 100
RINN srcn vinn 100
XSAMPLER vinp vinn topp topn clk vdd 0 sar_sampler

* both arrays
XDACP topp botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 vcm 0 sar_cdac
XDACN topn botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vcm 0 sar_cdac

* core, bit 9 and bit 8
XCORE topp topn en tm1 tm0 tforce ibias bp bn rdy tout cyc vdd 0 sar_core
XCELL9 bp bn rdy tout cyc en sel8 clr p9 n9 d9 to9 vdd 0 sar_cell
XCELL8 bp bn rdy tout cyc sel8 sel7 clr p8 n8 d8 to8 vdd 0 sar_cell
XDRVP9 p9 n9 smp botp8 vrefp vrefn vcm vdd 0 sar_driver weight=256
XDRVN9 n9 p9 smp botn8 vrefp vrefn vcm vdd 0 sar_driver weight=256
XDRVP8 p8 n8 smp botp7 vrefp vrefn vcm vdd 0 sar_driver weight=128
XDRVN8 n8 p8 smp botn7 vrefp vrefn vcm vdd 0 sar_driver weight=128

* undecided weights held at VCM by their own drivers
XDRVP7 lo lo smp botp6 vrefp vrefn vcm vdd 0 sar_driver weight=64
XDRVN7 lo lo smp botn6 vrefp vrefn vcm vdd 0 sar_driver weight=64
XDRVP6 lo lo smp botp5 vrefp vrefn vcm vdd 0 sar_driver weight=32
XDRVN6 lo lo smp botn5 vrefp vrefn vcm vdd 0 sar_driver weight=32
XDRVP5 lo lo smp botp4 vrefp vrefn vcm vdd 0 sar_driver weight=16
XDRVN5 lo lo smp botn4 vrefp vrefn vcm vdd 0 sar_driver weight=16
XDRVP4 lo lo smp botp3 vrefp vrefn vcm vdd 0 sar_driver weight=8
XDRVN4 lo lo smp botn3 vrefp vrefn vcm vdd 0 sar_driver weight=8
XDRVP3 lo lo smp botp2 vrefp vrefn vcm vdd 0 sar_driver weight=4
XDRVN3 lo lo smp botn2 vrefp vrefn vcm vdd 0 sar_driver weight=4
XDRVP2 lo lo smp botp1 vrefp vrefn vcm vdd 0 sar_driver weight=2
XDRVN2 lo lo smp botn1 vrefp vrefn vcm vdd 0 sar_driver weight=2
XDRVP1 lo lo smp botp0 vrefp vrefn vcm vdd 0 sar_driver weight=1
XDRVN1 lo lo smp botn0 vrefp vrefn vcm vdd 0 sar_driver weight=1

* test logic and wiring, estimated as in the top level
CD9 d9 0 20f
CTO9 to9 0 20f
CD8 d8 0 20f
CTO8 to8 0 20f
CBUS_BP bp 0 30f
CBUS_BN bn 0 30f
CBUS_RDY rdy 0 40f
CBUS_CYC cyc 0 40f

* The project's reltol of 1e-4 stays here. At 1e-3 the reference time-out moved by 7 ps at tt,
* close to the 8.6 ps to which the capture edge was then bracketed (A/B run of this deck).
* KLU is not used. With it the reference run at ff_cold, TM = 11 and 8 uA had not ended after
* 20 minutes, against 33 s with the default solver.
* Gear integration, because under the trapezoidal rule a run that released within about 10 ps of the
* capture edge took 17 minutes at tt, where each of the others took about 2.
.options method=gear
.tran 50p 16n

.control
save v(vdd) v(clk) v(rdy) v(tout) v(xcore.clkc) v(p9) v(n9) v(d9) v(xcell9.px) v(xcell9.nx) v(to9)
+ v(p8) v(n8) v(botp8) v(botn8) v(vrefp) v(vrefn) v(vcm) v(topp) v(topn)

* Failures start at one, so that a bench that never reaches its checks fails
set race_errors = 1
set errors = 0
set runs = 0
set moved_mv = 0
set side_near = 1000
set side_late = -1000
set side_captured = 0
set side_refused = 0

set side = reference
set sign = 0

* The runs move TFORCE and swap the inputs with alter, which keeps the parsed netlist.
* Each run after the reference stops 1 ns after the reference run's second decision.
set low = 0
set high = 0
set stop = 16n
set step = 0
set phase = 0
while $step < 13

  * input below from the seventh run on, each side with its own edge
  if $step = 7
    set side = below
    set sign = -1
    let above_p = @vinp[dc]
    let above_n = @vinn[dc]
    alter vinp dc = $&above_n
    alter vinn dc = $&above_p
  end
  let phase = $step
  if $step > 6
    let phase = $step - 6
  end
  set phase = "$&phase"

  * release 0.5 ns before the time-out
  if $phase = 1
    if $step = 1
      set side = above
      set sign = 1
    end
    set side_near = 1000
    set side_late = -1000
    set side_captured = 0
    set side_refused = 0
    let early = $tout_ref - 0.5e-9
    set trial = "$&early"
  end

  * 4 steps on the capture edge, from 110 ps before to 110 ps after RDY on TOUT
  * The delay from release to RDY is up to 50 ps shorter near TOUT than 0.5 ns before it, so the
  * window reaches as far after the estimate as before it.
  if $phase = 2
    let low = $center - 110e-12
    let high = $center + 110e-12
    set low = "$&low"
    set high = "$&high"
  end
  if $phase > 1 and $phase < 6
    let middle = ($low + $high) / 2
    set trial = "$&middle"
  end

  * late release, RDY 100 ps after TOUT
  if $phase = 6
    let late = $center + 100e-12
    set trial = "$&late"
  end

  if $step = 0
    set trial = 1
    run
  else
    let fall = $trial + 3e-11
    alter @vtf[pwl] = [ 0 $supply $trial $supply $&fall 0 ]
    tran 50p $stop
  end
  let runs = $runs + 1
  set runs = "$&runs"
  let half = v(vdd)[0] / 2
  let high_level = 0.9 * v(vdd)[0]
  let low_level = 0.1 * v(vdd)[0]

  * times of this run
  let tstart = -1
  let tnext = -1
  let trdy = -1
  let ttout = -1
  meas tran tstart when v(xcore.clkc)=$&half rise=1 td=4n
  meas tran tnext when v(xcore.clkc)=$&half rise=2 td=4n
  meas tran trdy when v(rdy)=$&half rise=1 td=4n
  meas tran ttout when v(tout)=$&half rise=1 td=4n
  if tstart < 0 or tnext < tstart
    echo "race: run $runs never reached its second comparison"
    let errors = $errors + 1
    set errors = "$&errors"
    break
  end
  let has_rdy = 0
  if trdy > tstart and trdy < tnext
    let has_rdy = 1
  end
  let has_tout = 0
  if ttout > tstart and ttout < tnext
    let has_tout = 1
  end

  * the next comparison's decision point
  let trdy2 = -1
  let ttout2 = -1
  meas tran trdy2 when v(rdy)=$&half rise=1 td=$&tnext
  meas tran ttout2 when v(tout)=$&half rise=1 td=$&tnext
  let tdecide = trdy2
  if ttout2 > tnext and (ttout2 < trdy2 or trdy2 < tnext)
    let tdecide = ttout2
  end
  if tdecide < tnext
    echo "race: run $runs has no decision point in the next comparison"
    let errors = $errors + 1
    set errors = "$&errors"
    break
  end

  * bit 9 at the end of the settle window and at the next decision point
  let tcheck = tnext - 20p
  let tearly = tnext - 520p
  let tafter = tdecide - 20p
  meas tran p9_end find v(p9) at=$&tcheck
  meas tran n9_end find v(n9) at=$&tcheck
  meas tran px_end find v(xcell9.px) at=$&tcheck
  meas tran nx_end find v(xcell9.nx) at=$&tcheck
  meas tran to9_end find v(to9) at=$&tcheck
  meas tran d9_end find v(d9) at=$&tcheck
  meas tran botp_end find v(botp8) at=$&tcheck
  meas tran botn_end find v(botn8) at=$&tcheck
  meas tran topp_end find v(topp) at=$&tcheck
  meas tran topn_end find v(topn) at=$&tcheck
  meas tran topp_early find v(topp) at=$&tearly
  meas tran topn_early find v(topn) at=$&tearly
  meas tran p9_after find v(p9) at=$&tafter
  meas tran n9_after find v(n9) at=$&tafter
  meas tran px_after find v(xcell9.px) at=$&tafter
  meas tran nx_after find v(xcell9.nx) at=$&tafter
  let tcaptured = tdecide + 0.5n
  meas tran p8_last find v(p8) at=$&tcaptured
  meas tran n8_last find v(n8) at=$&tcaptured
  let refp = v(vrefp)[0]
  let refn = v(vrefn)[0]
  let common = v(vcm)[0]
  let bad = 0

  * every capture node and output at a rail
  if (p9_end > low_level and p9_end < high_level) or (n9_end > low_level and n9_end < high_level)
    echo "race: P9 or N9 between levels at the end of the settle window"
    let bad = bad + 1
  end
  if (px_end > low_level and px_end < high_level) or (nx_end > low_level and nx_end < high_level)
    echo "race: a capture node of bit 9 between levels at the end of the settle window"
    let bad = bad + 1
  end
  if p9_end > half and n9_end > half
    echo "race: P9 and N9 both set"
    let bad = bad + 1
  end
  if ($sign > 0 and n9_end > half) or ($sign < 0 and p9_end > half)
    echo "race: bit 9 captured the side that the input does not call for"
    let bad = bad + 1
  end
  let captured = 0
  if p9_end > half or n9_end > half
    let captured = 1
  end

  * the driver fully on or fully off, as P9 and N9 say
  let wantp = common
  let wantn = common
  if p9_end > half
    let wantp = refn
    let wantn = refp
  end
  if n9_end > half
    let wantp = refp
    let wantn = refn
  end
  if abs(botp_end - wantp) > 20m or abs(botn_end - wantn) > 20m
    echo "race: bit 9's bottom plates are not where P9 and N9 put them"
    let bad = bad + 1
  end

  * D9 reads what the driver does
  if (d9_end > half and p9_end < half) or (d9_end < half and p9_end > half)
    echo "race: D9 disagrees with P9"
    let bad = bad + 1
  end

  * the flag marks a time-out
  if $step = 0 and has_tout = 0
    echo "race: the reference run reached no time-out"
    let errors = $errors + 1
    set errors = "$&errors"
    break
  end
  if $step = 0 and (has_rdy = 1 or captured = 1)
    echo "race: TFORCE did not hold off the capture in the reference run"
    let bad = bad + 1
  end
  if has_tout = 1 and to9_end < half
    echo "race: the time-out did not set TO9"
    let bad = bad + 1
  end

  * settled for the last 0.5 ns of the window, within half an LSB
  let moved = abs((topp_end - topn_end) - (topp_early - topn_early))
  if moved * 1e3 > $moved_mv
    let shown = moved * 1e3
    set moved_mv = "$&shown"
  end
  if moved > 0.78m
    let shown = moved * 1e3
    echo "race: the top plates still moved $&shown mV at the end of the settle window"
    let bad = bad + 1
  end

  * the next comparison leaves bit 9 alone
  if abs(p9_after - p9_end) > low_level or abs(n9_after - n9_end) > low_level
    echo "race: P9 or N9 moved during the next comparison"
    let bad = bad + 1
  end
  if abs(px_after - px_end) > low_level or abs(nx_after - nx_end) > low_level
    echo "race: a capture node of bit 9 moved during the next comparison"
    let bad = bad + 1
  end
  if p8_last > half and n8_last > half
    echo "race: the next comparison set both P8 and N8"
    let bad = bad + 1
  end
  if captured = 1 and p8_last < half and n8_last < half
    echo "race: the comparison after a captured bit 9 did not decide"
    let bad = bad + 1
  end

  * RDY against TOUT
  let skew_ps = -300
  if has_rdy = 1 and has_tout = 1
    let skew_ps = 1e12 * (trdy - ttout)
  end
  let decision_ns = 1e9 * (trdy - tstart)
  if has_rdy = 0
    let decision_ns = -1
  end
  let release_ns = 1e9 * ($trial - tstart)
  if $step = 0
    let release_ns = -1
  end
  echo "run $runs, $side: release at $&release_ns ns, RDY at $&decision_ns ns, $&skew_ps ps after TOUT, P9 $&p9_end, N9 $&n9_end, TO9 $&to9_end, $&bad errors"
  let errors = $errors + bad
  set errors = "$&errors"
  if $step > 0 and has_rdy = 1 and has_tout = 1 and abs(skew_ps) < $side_near
    let near = abs(skew_ps)
    set side_near = "$&near"
  end
  if $step > 0 and captured = 1 and has_tout = 1 and skew_ps > $side_late
    set side_late = "$&skew_ps"
  end

  * time-out and supply of the reference run, and where the later runs stop
  if $step = 0
    set tout_ref = "$&ttout"
    let supply = v(vdd)[0]
    set supply = "$&supply"
    let stop_at = tdecide + 1e-9
    set stop = "$&stop_at"
  end

  * delay from release to RDY, and the release that puts RDY on TOUT
  if $phase = 1
    if has_rdy = 0
      echo "race: the release 0.5 ns before the time-out reached no RDY with the input $side"
      let errors = $errors + 1
      set errors = "$&errors"
      break
    end
    let center = $tout_ref - (trdy - $trial)
    set center = "$&center"
  end

  * capture edge, later release while bit 9 captures
  * A capture near the edge gives the delay to RDY there, for the runs that put RDY on TOUT or after it.
  if $phase > 1 and $phase < 6
    if captured = 1
      set low = $trial
      set side_captured = 1
      if has_rdy = 1
        let center = $tout_ref - (trdy - $trial)
        set center = "$&center"
      end
    else
      set high = $trial
      set side_refused = 1
    end
  end

  * every part of this side's race reached
  if $phase = 6
    let edge_ps = 1e12 * ($high - $low)
    echo "$side: closest RDY to TOUT $side_near ps, latest capture $side_late ps after TOUT, capture edge bracketed to $&edge_ps ps of release"
    if $side_near > 50
      echo "race: no RDY came within 50 ps of TOUT with the input $side"
      let errors = $errors + 1
      set errors = "$&errors"
    end
    if $side_captured = 0 or $side_refused = 0
      echo "race: the bisection on the capture edge did not reach both a capture and a refusal with the input $side"
      let errors = $errors + 1
      set errors = "$&errors"
    end
    if edge_ps > 20
      echo "race: the bisection on the capture edge did not close within 20 ps with the input $side"
      let errors = $errors + 1
      set errors = "$&errors"
    end
  end
  let next = $step + 1
  set step = "$&next"
end

* both sides raced to the end
echo "largest top-plate movement in the last 0.5 ns of a settle window $moved_mv mV"
if $step < 13
  echo "race: the race stopped after $runs runs"
  let errors = $errors + 1
  set errors = "$&errors"
end

set race_errors = $errors
echo "race_runs = $runs"
echo "race_errors = $race_errors"
quit
.endc
.end
