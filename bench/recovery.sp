ISLET recovery: a 1616 e hit 2 us after a 20 ke hit
* ------------------------------------------------------------------------------
* recovery.sp : large-hit recovery at a 1000 e threshold
* ------------------------------------------------------------------------------
* The threshold is set for 1000 e as in the hits bench. A 20 ke hit at 100 ns
* is followed 2 us later by a 1616 e hit, and each must give exactly one pulse.
* The output's deficit below its baseline just before the second hit is
* printed in mV.

.param ileak=10n qhit=0 thit=60n dvth=0.03 code=8
.param ikrum=10n itdac=24n dsh=0 injon=0 tinj=1 vcal=0.2
.param ripple=0 tripple=1 sensor_ac=0
.param qbig=0 tbig=100n qnext=0 tnext=2.1u
.include channel.spice
.options method=gear reltol=1e-4
.save v(hit) v(avdd) v(agnd) v(xdut.out) v(vref)

* the two hits, with the sensor's pulse shape
ibig    in agnd pwl(0 0 {tbig} 0 {tbig+1n} {qbig*2*1.602177e-19/5n} {tbig+5n} 0)
inext   in agnd pwl(0 0 {tnext} 0 {tnext+1n} {qnext*2*1.602177e-19/5n} {tnext+5n} 0)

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

* threshold to 1000 e, as in the hits bench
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
  alterparam qbig = 20000
  alterparam qnext = 1616
  reset
  tran 0.5n 2.8u 0 2n

  * the 20 ke hit
  set edge_from = 90n
  set edge_to = 2.09u
  .include lib/edges.ctl
  if $edge_valid = 1
    echo "fires_big = $edge_count"
  end

  * the 1616 e hit
  set edge_from = 2.09u
  set edge_to = 2.8u
  .include lib/edges.ctl
  if $edge_valid = 1
    echo "fires_next = $edge_count"
  end

  * deficit below the baseline before the second hit
  meas tran before_next find v(xdut.out) at=2.09u
  meas tran vref_next find v(vref) at=2.09u
  let deficit_mv = 1000*($base_v - (before_next - vref_next))
  print deficit_mv
else
  echo "no threshold: the window does not bracket the 1000 e trip point"
end
.endc
.end
