ISLET ripple: false hits under AVDD ripple, and a noisy hit under ripple
* ------------------------------------------------------------------------------
* ripple.sp : 30 mV peak to peak at 40 MHz on the pixel AVDD pin
* ------------------------------------------------------------------------------
* With the threshold at 1000 e, 4 us of ripple must give no edge on hit.
* A 1616 e hit is then sent under the same ripple with a seeded input current
* noise, whose density is sized from .noise so that it gives the circuit's
* own output noise, and it must give exactly one edge.

.param ileak=10n qhit=0 thit=60n dvth=0.03 code=8
.param ikrum=10n itdac=24n dsh=0 injon=0 tinj=1 vcal=0.2
.param ripple=0 tripple=1 sensor_ac=1 kcal=0 noise_sigma=0
.include channel.spice
.options method=gear reltol=1e-4
.save v(hit) v(avdd) v(agnd) v(xdut.out) v(vref)

* noise for the transient, 1 ns samples, and its calibrator for .noise:
* a 1 kohm resistor at 27 C copied into the input, 1.658e-23 A2/Hz
inoise  in agnd dc 0 trrandom(2 1n 0 {noise_sigma} 0)
rcal    ncal 0 1k temp=27
vcal0   ncal 0 0
fcal    in agnd vcal0 {kcal}

.control
set num_threads=1

.include lib/solver.ctl

set trial_step = "0.5n 320n 0 1n"
set edge_from = 50n
set edge_to = 320n

* baseline
tran 0.5n 55n 0 1n
let outv = v(xdut.out) - v(vref)
let base = outv[length(outv)-1]
set base_v = "$&base"
destroy $curplot

* threshold to 1000 e
alterparam qhit = 1000
let lo = $base_v + 4e-3
let hi = $base_v + 41e-3
set bis_lo = "$&lo"
set bis_hi = "$&hi"
set bis_param = dvth
set bis_steps = 7
.include lib/bisect.ctl

if $bis_ok = 1
  alterparam dvth = $bis_value

  * ripple alone
  alterparam qhit = 0
  alterparam ripple = 0.03
  alterparam tripple = 100n
  reset
  tran 0.2n 4.1u 0 0.5n
  set edge_from = 100n
  set edge_to = 4.1u
  .include lib/edges.ctl
  if $edge_valid = 1
    echo "false_hits = $edge_count"
  end
  destroy $curplot

  * input noise density from .noise, with and without the calibrator; each
  * noise run leaves its integrated plot current
  alterparam ripple = 0
  reset
  save all
  noise v(xdut.out) i.xsensor.ihit dec 20 1 10g
  let own = onoise_total^2
  set own_v2 = "$&own"
  alterparam kcal = 1
  reset
  save all
  noise v(xdut.out) i.xsensor.ihit dec 20 1 10g
  let density = 1.658e-23*$own_v2/(onoise_total^2 - $own_v2)
  let sigma = sqrt(density/(2*1n))
  set sigma_v = "$&sigma"
  echo "noise density $&density A2/Hz, sigma $sigma_v A"

  * noisy hit under ripple
  alterparam kcal = 0
  alterparam noise_sigma = $sigma_v
  alterparam ripple = 0.03
  alterparam qhit = 1616
  reset
  tran 0.2n 700n 0 0.25n
  set edge_from = 40n
  set edge_to = 700n
  .include lib/edges.ctl
  if $edge_valid = 1
    echo "noisy_fires = $edge_count"
  end
else
  echo "no threshold: the window does not bracket the 1000 e trip point"
end
.endc
.end
