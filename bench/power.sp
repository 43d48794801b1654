ISLET power: idle analog power per channel after a supply ramp
* ------------------------------------------------------------------------------
* power.sp : AVDD current and bench bias currents, settled
* ------------------------------------------------------------------------------
* Run by power.py, which adds the idle power of the trim logic.
* AVDD and every bias current rise together in 1 us, as the periphery would
* bring them up. The power is read over the last 5 us of the run, and only if
* the output has come within 1 mV of the operating point (an op with the ramps
* at their final value) by half the run and stays there. Bias currents into
* the pixel come from the periphery's AVDD, so each counts as its value times
* AVDD.

* Run length, at least twice the slowest settling over the five corners
* (114.6 us at slow_cold on the resized schematic, from a 600 us run). The
* startup row allows half.
.param run_length=300u

.param ileak=10n qhit=0 thit=1 dvth=0.03 code=8
.param ikrum=10n itdac=24n dsh=0 injon=0 tinj=1 vcal=0.2
.param ripple=0 tripple=1 sensor_ac=0 ramp_on=0
.include ../netlist/islet_channel.spice
.include sensor.spice
.include bias.spice
.options method=gear reltol=1e-4
.save v(xdut.out) v(vref) v(avdd) i(vavdd) v(ramp) v(biassum) v(runlength)

* rails and the ramp; with ramp_on = 0 the ramp sits at 1 for the op
vramp   ramp 0 pwl(0 {1 - ramp_on} 1u 1)
bavdd   avddm 0 v = {vdd}*v(ramp)
vavdd   avddm avdd 0
vagnd   agnd 0 0
rloadramp ramp 0 1meg

* bias currents, ramped, each through 10 Gohm and a 0.5 pF pad
bipa    ipa 0 i = 0.8u*v(ramp)
bicas   0 icas i = 0.1u*v(ramp)
bikrum  0 ikrum i = {ikrum}*v(ramp)
bidisc  0 idisc i = 0.25u*v(ramp)
bidisc2 0 idisc2 i = 0.1u*v(ramp)
bitdac  0 itdac i = {itdac}*v(ramp)*300.15/(temper + 273.15)
rpa     ipa    0  10g
rcas    icas   0  10g
rkrum   ikrum  0  10g
rdisc   idisc  0  10g
rdisc2  idisc2 0  10g
rtdac   itdac  0  10g
cpa     ipa    0  0.5p
ccas    icas   0  0.5p
ckrum   ikrum  0  0.5p
cdisc   idisc  0  0.5p
cdisc2  idisc2 0  0.5p
ctdac   itdac  0  0.5p

* the sum of the currents into the pixel, as a voltage for the control block
vbiassum biassum 0 {0.1u + ikrum + 0.25u + 0.1u + itdac}
rbiassum biassum 0 1meg
vrunlength runlength 0 {run_length}

xdut    in hit vref vth vcal_hi vcal_lo inj code0 code1 code2 code3
+       ipa icas ikrum idisc idisc2 itdac avdd agnd islet_channel
xsensor in agnd islet_sensor
xvref   vref vth islet_vref
vcode0  code0 0 0
vcode1  code1 0 0
vcode2  code2 0 0
bcode3  code3 0 v = {dvdd}*v(ramp)
vinj    inj 0 0
vcalhi  vcal_hi 0 {vcal}
vcallo  vcal_lo 0 {vcal}
chit    hit agnd 10f

* the op starts from the comparator's idle state, as in channel.spice
.nodeset v(hit)=0

.control
set num_threads=1

.include lib/solver.ctl

* operating point at full supply
op
let op_out = v(xdut.out) - v(vref)
set op_out_v = "$&op_out"
let run_end = v(runlength)
let read_from = run_end - 5u
let window_end = run_end/2
set run_end_s = "$&run_end"
set read_from_s = "$&read_from"
set window_end_s = "$&window_end"

* ramp from zero
alterparam ramp_on = 1
reset
tran 10n $run_end_s 0 20n uic
let settle_dev = v(xdut.out) - v(vref) - $op_out_v
set settle_band = 1e-3
.include lib/settle.ctl

* a run that stopped early gives no figure, and a signal still outside the
* band at the last point never settled
let last_time = time[length(time)-1]
let run_stop = $run_end_s - 1n
let run_short = last_time lt run_stop
if run_short
  echo "no figures: the transient stopped before the end of the run"
else
  if $settle_last < last_time
    let settle_us = 1e6*($settle_last - 1u)
    print settle_us
  else
    echo "no settle time: the output is outside 1 mV at the end of the run"
  end
  if $settle_last < $window_end_s
    meas tran iavdd avg i(vavdd) from=$read_from_s to=$run_end_s
    meas tran vrail avg v(avdd) from=$read_from_s to=$run_end_s
    let bias_in = v(biassum)[length(time)-1]
    let analog_uw = 1e6*vrail*(iavdd + bias_in)
    print analog_uw
  else
    echo "no power figure: the output had not settled within 1 mV by half the run"
  end
end
.endc
.end
