Short taps against IBIAS and the time-out flag's edge
.include "{header}"
.include "{netlist}"
.include "{root}/cells/sar_core.spice"

.param tap=1
.param ibias={edge_current}
.param release=1
.include "{root}/benches/errors_flag.inc"

* Gear integration, as in the race rig, since a release near the flag's edge leaves the timer's
* tap select and the flag latch close to balance.
.options method=gear

.control
save v(vdd) v(xcore.clkc) v(rdy) v(tout) v(to9)

* forced time-outs at each short tap and each IBIAS
set index = 0
foreach current {currents}
  alterparam ibias = $current
  foreach tap 1 2 3
    alterparam tap = $tap
    reset
    tran 20p 8n 0 20p
    wrdata tap_{{$index}}_{{$tap}}.txt v(xcore.clkc) v(tout)
    echo "taps: IBIAS $current, TM code $tap"
  end
  let next = $index + 1
  set index = "$&next"
end

* reference at the edge's tap and IBIAS, TFORCE held through the comparison
* Vectors belong to the plot of their run, so the times that the later runs need are kept as variables.
alterparam ibias = {edge_current}
alterparam tap = {edge_tap}
alterparam release = 1
reset
tran 20p 8n 0 20p
let half = v(vdd)[0] / 2
let tref = -1
meas tran tref when v(tout)=$&half rise=1
if tref < 0
  echo "flag: the reference run reached no time-out"
  quit
end
wrdata flag_reference.txt v(xcore.clkc) v(rdy) v(tout) v(to9)
set tref = "$&tref"
let early = tref - 0.5e-9
let stop = tref + 1.5e-9
set early = "$&early"
set stop = "$&stop"

* delay from release to RDY, 0.5 ns before the time-out
alterparam release = $early
reset
tran 20p $stop 0 20p
let half = v(vdd)[0] / 2
let trdy = -1
meas tran trdy when v(rdy)=$&half rise=1
if trdy < $early
  echo "flag: the release 0.5 ns before the time-out reached no RDY"
  quit
end
wrdata flag_early.txt v(xcore.clkc) v(rdy) v(tout) v(to9)
echo "flag_release_early = $early"

* bisection of the release, RDY from {before} before to {after} after the time-out
let low = $tref - (trdy - $early) - {before}
let high = $tref - (trdy - $early) + {after}
set low = "$&low"
set high = "$&high"
set step = 0
while $step < {steps}
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam release = $middle
  reset
  tran 20p $stop 0 20p
  let half = v(vdd)[0] / 2
  let last = length(v(to9)) - 1
  wrdata flag_{{$step}}.txt v(xcore.clkc) v(rdy) v(tout) v(to9)
  echo "flag_release_{{$step}} = $middle"
  if v(to9)[last] > half
    set high = $middle
  else
    set low = $middle
  end
  let next = $step + 1
  set step = "$&next"
end
quit
.endc
.end
