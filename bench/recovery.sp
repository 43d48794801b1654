ISLET recovery: a 1616 e hit 1.5 us after the pulse of a large hit
* ------------------------------------------------------------------------------
* recovery.sp : large-hit recovery at a 1000 e threshold
* ------------------------------------------------------------------------------
* The threshold is set for 1000 e as in the hits bench. A first hit of 5, 20
* or 80 ke at 100 ns is run alone to find where its pulse falls, and a second
* run places a 1616 e hit 1.5 us after that fall. Each hit must give exactly
* one pulse. The output's deficit below its baseline when the second hit
* arrives is printed in mV.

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
  foreach charge 5 20 80

    * first hit alone: its pulse and where it falls; the run lasts 60 ns
    * a ke plus 1 us, about twice the time over threshold
    alterparam qbig = {$charge}000
    alterparam qnext = 0
    reset
    let first_stop = 100n + $charge*60n + 1u
    set first_stop_v = "$&first_stop"
    tran 0.5n $first_stop_v 0 2n
    set edge_from = 90n
    set edge_to = $first_stop_v
    .include lib/edges.ctl
    let half = (v(avdd) + v(agnd))/2
    let over = v(hit) - half
    let first_fall = -1
    meas tran first_fall when over=0 fall=1
    set first_ok = 0
    if $edge_valid = 1
      if $edge_count = 1
        if first_fall gt 100n
          set first_ok = 1
        end
      end
    end
    let next_at = first_fall + 1.5u
    set next_at_v = "$&next_at"
    destroy $curplot
    if $first_ok = 0
      echo "no fall of the first pulse at $charge ke: $edge_count edges, valid $edge_valid"
    end

    * both hits: the 1616 e hit 1.5 us after the first pulse fell
    if $first_ok = 1
      alterparam tnext = $next_at_v
      alterparam qnext = 1616
      reset
      let both_stop = $next_at_v + 0.6u
      set both_stop_v = "$&both_stop"
      tran 0.5n $both_stop_v 0 2n
      let edge_end = $next_at_v - 10n
      set edge_from = 90n
      set edge_to = "$&edge_end"
      .include lib/edges.ctl
      if $edge_valid = 1
        echo "fires_big_{$charge}k = $edge_count"
      end
      set edge_from = "$&edge_end"
      set edge_to = $both_stop_v
      .include lib/edges.ctl
      if $edge_valid = 1
        echo "fires_next_{$charge}k = $edge_count"
      end

      * deficit below the baseline as the second hit arrives
      let before_next = -1
      let vref_next = -1
      meas tran before_next find v(xdut.out) at=$next_at_v
      meas tran vref_next find v(vref) at=$next_at_v
      if vref_next gt 0
        let deficit = 1000*($base_v - (before_next - vref_next))
        echo "deficit_mv_{$charge}k = $&deficit"
      end
      destroy $curplot
    end
  end
else
  echo "no threshold: the window does not bracket the 1000 e trip point"
end
.endc
.end
