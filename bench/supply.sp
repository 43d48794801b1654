ISLET supply: threshold shift with the rails moved and with leakage
* ------------------------------------------------------------------------------
* supply.sp : threshold shift in electrons, as magnitudes
* ------------------------------------------------------------------------------
* VTH is set once for a 1000 e trip point at nominal rails and the run's
* leakage. The trip charge is then bisected three times at that VTH: at
* nominal rails, with AVDD down and AGND up by 35 mV, and at the other
* leakage (0 against 10 nA). VREF and VTH stay on bench ground.

.param ileak=10n qhit=0 thit=60n dvth=0.03 code=8
.param ikrum=10n itdac=24n dsh=0 injon=0 tinj=1 vcal=0.2
.param ripple=0 tripple=1 sensor_ac=0
.include channel.spice
.options method=gear reltol=1e-4
.save v(hit) v(avdd) v(agnd) v(xdut.out) v(vref) v(xsensor.leakref)

.control
set num_threads=1

.include lib/solver.ctl

set trial_step = "0.5n 320n 0 1n"
set edge_from = 50n
set edge_to = 320n

* baseline and the run's leakage
tran 0.5n 55n 0 1n
let outv = v(xdut.out) - v(vref)
let base = outv[length(outv)-1]
set base_v = "$&base"
let leak = v(xsensor.leakref)
let other = 10e-9 - leak[0]
set other_leak = "$&other"
destroy $curplot

* VTH for 1000 e
alterparam qhit = 1000
let lo = $base_v + 4e-3
let hi = $base_v + 41e-3
set bis_lo = "$&lo"
set bis_hi = "$&hi"
set bis_param = dvth
set bis_steps = 7
.include lib/bisect.ctl
set vth_ok = $bis_ok

if $vth_ok = 1
  alterparam dvth = $bis_value
  set bis_param = qhit
  set bis_lo = 800
  set bis_hi = 1200
  set bis_steps = 7

  .include lib/bisect.ctl
  set nominal_ok = $bis_ok
  if $bis_ok = 1
    set q_nominal = $bis_value
  end

  alterparam dsh = 0.035
  .include lib/bisect.ctl
  alterparam dsh = 0
  if $bis_ok = 1
    if $nominal_ok = 1
      let shift = abs($bis_value - $q_nominal)
      echo "shift_e = $&shift"
    end
  end

  alterparam ileak = $other_leak
  .include lib/bisect.ctl
  if $bis_ok = 1
    if $nominal_ok = 1
      let leak_shift = abs($bis_value - $q_nominal)
      echo "leak_shift_e = $&leak_shift"
    end
  end
else
  echo "no threshold: the window does not bracket the 1000 e trip point"
end
.endc
.end
