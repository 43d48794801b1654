ISLET cosim search: 1000 e threshold and the code of a deck search
* ------------------------------------------------------------------------------
* cosim_search.sp : VTH at code 8, then the code by bisection in the deck
* ------------------------------------------------------------------------------
* Run by cosim.py ahead of cosim.sp, which reuses dvth_v and dvth_end_v.
* VTH is set with a 1000 e sensor hit at code 8, as in trim_references.sp.
* The code is then searched from the MSB with one injection a trial through
* the channel's own injector, keeping a bit when hit fires, since a higher
* code raises the threshold. A void trial ends the search with no code
* printed. A second pixel sits at the top of the DAC's range: its VTH lies
* half a step below the one at which the injection just fires at code 15,
* from bisections with the injector at codes 14 and 15.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param ileak=10n qhit=0 thit=60n dvth=0.03 code=8
.param ikrum=10n itdac=24n dsh=0 injon=0 tinj=60n
.param vcal_lo=0.2 vcal_step=0.0685
.param ripple=0 tripple=1 sensor_ac=0
.include cosim_channel.sp
xpins   code0 code1 code2 code3 inj islet_pins
.options method=gear reltol=1e-4
.save v(hit) v(avdd) v(agnd) v(xdut.out) v(vref)

.control
set num_threads=1

.include lib/solver.ctl

set trial_step = "0.5n 320n 0 1n"
set edge_from = 50n
set edge_to = 320n

* baseline and VREF
tran 0.5n 55n 0 1n
let outv = v(xdut.out) - v(vref)
let base = outv[length(outv)-1]
let vref_now = v(vref)
let vref_end = vref_now[length(vref_now)-1]
set base_v = "$&base"
set vref_v = "$&vref_end"
destroy $curplot

* VTH for 1000 e at code 8, upward from the baseline
alterparam qhit = 1000
let lo = $base_v + 4e-3
let hi = $base_v + 41e-3
set bis_lo = "$&lo"
set bis_hi = "$&hi"
set bis_param = dvth
set bis_steps = 8
.include lib/bisect.ctl

if $bis_ok = 1
  echo "vref_v = $vref_v"
  echo "dvth_v = $bis_value"

  * code search, one injection a trial
  alterparam dvth = $bis_value
  set search_dvth = $bis_value
  .include lib/code_search.ctl
  if $search_void = 0
    echo "code_deck = $search_code"
  else
    echo "void trial at code $trial_value: no deck code"
  end

  * VTH at which the injection just fires at codes 14 and 15
  alterparam qhit = 0
  alterparam injon = 1
  let lo = $base_v - 2e-3
  set bis_lo = "$&lo"
  set bis_hi = $search_dvth
  alterparam code = 14
  .include lib/bisect.ctl
  set end_ok = $bis_ok
  if $bis_ok = 1
    set dvth_14 = $bis_value
    alterparam code = 15
    .include lib/bisect.ctl
    set end_ok = $bis_ok
  end
  if $end_ok = 1
    let end_step = $dvth_14 - $bis_value
    let dvth_end = $bis_value - end_step/2
    if end_step gt 0
      set end_dvth = "$&dvth_end"
      echo "dvth_end_v = $end_dvth"
      alterparam dvth = $end_dvth
      .include lib/code_search.ctl
      if $search_void = 0
        echo "code_deck_end = $search_code"
      else
        echo "void trial at code $trial_value: no deck code at the range end"
      end
    else
      echo "the trip does not rise from code 14 to 15"
    end
  else
    echo "no VTH at codes 14 and 15: the window does not bracket the trip"
  end
else
  echo "no threshold: the window does not bracket the 1000 e trip point"
end
.endc
.end
