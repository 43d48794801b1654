ISLET leakage slew: false hits while the leakage rises from 0 to 10 nA
* ------------------------------------------------------------------------------
* leakage_slew.sp : leakage ramps of 1 us to 1 ms at a 1000 e threshold
* ------------------------------------------------------------------------------
* The threshold is set for 1000 e at zero leakage, as in the hits bench. The
* leakage then rises linearly from 0 to 10 nA, starting at 1 us, and every
* rising edge of hit until 100 us after the ramp ends is a false hit.

.param ileak=0 qhit=0 thit=60n dvth=0.03 vref_offset=-0.045 code=8
.param ikrum=10n itdac=24n dsh=0 injon=0 tinj=1 vcal=0.2
.param ripple=0 tripple=1 sensor_ac=0
.param ramp=1u ramp_on=0
.include channel.spice
.options method=gear reltol=1e-4
.save v(hit) v(avdd) v(agnd) v(xdut.out) v(vref)

* the leakage ramp, as the sensor's own leakage source draws it
iramp   in agnd pwl(0 0 1u 0 {1u+ramp} {10n*ramp_on})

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

* threshold to 1000 e at zero leakage
alterparam qhit = 1000
let lo = $base_v + 4e-3
let hi = $base_v + 41e-3
set bis_lo = "$&lo"
set bis_hi = "$&hi"
set bis_param = dvth
set bis_steps = 8
.include lib/bisect.ctl

if $bis_ok = 1
  alterparam dvth = $bis_value
  alterparam qhit = 0
  alterparam ramp_on = 1
  set edge_from = 100n
  foreach ramp_us 1 2 5 10 20 50 100 200 500 1000
    alterparam ramp = {$ramp_us}u
    reset
    let run_stop = 1u + {$ramp_us}u + 100u
    set run_stop_v = "$&run_stop"
    tran 10n $run_stop_v 0 50n
    set edge_to = $run_stop_v
    .include lib/edges.ctl
    if $edge_valid = 1
      echo "false_hits_{$ramp_us}us = $edge_count"
    else
      echo "no count for the $ramp_us us ramp"
    end
    meas tran out_peak max v(xdut.out)
    meas tran vref_end find v(vref) at=1u
    let rise_mv = 1000*(out_peak - vref_end - $base_v)
    echo "ramp $ramp_us us: output rises $&rise_mv mV over its baseline"
    destroy $curplot
  end
else
  echo "no threshold: the window does not bracket the 1000 e trip point"
end
.endc
.end
