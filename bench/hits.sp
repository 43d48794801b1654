ISLET hits: 1616 e and 300 e hits with the threshold at 1000 e
* ------------------------------------------------------------------------------
* hits.sp : main function at a 1000 e threshold
* ------------------------------------------------------------------------------

.param ileak=10n qhit=0 thit=60n dvth=0.03 code=8
.param ikrum=10n itdac=24n dsh=0 injon=0 tinj=1 vcal=0.2
.param ripple=0 tripple=1 sensor_ac=0
.include channel.spice
.options method=gear reltol=1e-4
.save v(hit) v(avdd) v(agnd) v(xdut.out) v(vref)

.control
set num_threads=1

.include lib/solver.ctl

set trial_step = "0.5n 460n 0 1n"
set edge_from = 50n
set edge_to = 460n

* baseline
tran 0.5n 55n 0 1n
let outv = v(xdut.out) - v(vref)
let base = outv[length(outv)-1]
set base_v = "$&base"
destroy $curplot

* threshold to 1000 e, upward from the baseline; the low end keeps 4 mV
* so that the hysteresis cannot leave hit high at the operating point
alterparam qhit = 1000
let lo = $base_v + 4e-3
let hi = $base_v + 41e-3
set bis_lo = "$&lo"
set bis_hi = "$&hi"
set bis_param = dvth
set bis_steps = 8
.include lib/bisect.ctl

if $bis_ok = 1
  let threshold = 1000*$bis_value
  echo "threshold_mv = $&threshold"
  alterparam dvth = $bis_value
  set trial_param = qhit
  set trial_value = 1616
  .include lib/trial.ctl
  if $trial_valid = 1
    echo "fires_high = $edge_count"
  end
  set trial_value = 300
  .include lib/trial.ctl
  if $trial_valid = 1
    echo "fires_low = $edge_count"
  end

  * return level: the output, in electrons above the baseline, at which the
  * 1616 e hit releases hit; it holds the hysteresis and the comparator delay
  alterparam qhit = 1616
  reset
  tran 0.5n 460n 0 1n
  let half = (v(avdd) + v(agnd))/2
  let over = v(hit) - half
  meas tran t_fall when over=0 fall=1
  meas tran at_fall find v(xdut.out) at=t_fall
  let return_e = 1000*(at_fall - v(vref)[0] - $base_v)/($bis_value - $base_v)
  print return_e

  * hysteresis: static sweeps of VTH with no hit, downward from the 1000 e
  * level until hit rises and back up until it falls, in electrons of the
  * same threshold scale
  alterparam qhit = 0
  let sweep_lo = 2*$base_v - $bis_value
  let sweep_hi = $bis_value
  set sweep_lo_v = "$&sweep_lo"
  set sweep_hi_v = "$&sweep_hi"
  dc v.xvref.vdvth $sweep_hi_v $sweep_lo_v -0.1m
  set trip_rising = 1
  .include lib/trip.ctl
  set rise_ok = $trip_ok
  if $trip_ok = 1
    set rise_level = $trip_level
  end
  dc v.xvref.vdvth $sweep_lo_v $sweep_hi_v 0.1m
  set trip_rising = 0
  .include lib/trip.ctl
  if $rise_ok = 1
    if $trip_ok = 1
      let hysteresis_e = 1000*($trip_level - $rise_level)/($bis_value - $base_v)
      echo "hysteresis_e = $&hysteresis_e"
    end
  end
  if $rise_ok = 0
    echo "no hysteresis: hit did not rise exactly once on the downward sweep"
  end
else
  echo "no threshold: the window does not bracket the 1000 e trip point"
end
.endc
.end
