ISLET trim: raw and trimmed threshold of one mismatch sample
* ------------------------------------------------------------------------------
* trim.sp : threshold before and after the code search
* ------------------------------------------------------------------------------
* Run by trim.py after trim_references.sp. VREF and VTH are one fixed setting
* for every sample, as on a chip, taken from the bench generator on a run
* without mismatch with VTH at 1000 e for code 8.
* The raw threshold is taken at code 8. The code is then found by a
* successive approximation from the MSB, keeping a bit when a 1000 e hit
* still fires, since a higher code raises the threshold, and applied as pins.
* A pixel whose hit is already high before the injection counts as firing,
* as its threshold then sits inside the hysteresis above the baseline.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/references.spice

.param ileak=10n qhit=0 thit=60n dvth=0 vref_offset=0 code=8
.param ikrum=10n itdac=24n dsh=0 injon=0 tinj=1 vcal=0.2
.param ripple=0 tripple=1 sensor_ac=0
.include ../netlist/islet_channel.spice
.include sensor.spice
.include bias.spice
.include supplies.spice
.options method=gear reltol=1e-4
.save v(hit) v(avdd) v(agnd)

xdut    in hit vref vth vcal_hi vcal_lo inj code0 code1 code2 code3
+       ipa icas ikrum idisc idisc2 itdac avdd agnd islet_channel
xsensor in agnd islet_sensor
xbias   ipa icas ikrum idisc idisc2 itdac islet_bias
xpins   code0 code1 code2 code3 inj islet_pins
vvref   vrefraw 0 {vref_fixed}
rvref   vrefraw vref 1k
cvref   vref 0 1p
vvth    vthraw 0 {vth_fixed}
rvth    vthraw vth 1k
cvth    vth 0 1p
vcalhi  calhi 0 {vcal}
vcallo  callo 0 {vcal}
rcalhi  calhi vcal_hi 1k
rcallo  callo vcal_lo 1k
chit    hit agnd 10f

* the op starts from the comparator's idle state, as in channel.spice
.nodeset v(hit)=0

.control
set num_threads=1

.include lib/solver.ctl

set trial_step = "0.5n 320n 0 1n"
set edge_from = 50n
set edge_to = 320n
set bis_param = qhit
set bis_lo = 100
set bis_hi = 1900
set bis_steps = 8

* raw threshold at code 8
.include lib/bisect.ctl
if $bis_ok = 1
  echo "raw_e = $bis_value"
end

* code search
set trim_code = 0
set trial_param = qhit
set trial_value = 1000
foreach weight 8 4 2 1
  let try = $trim_code + $weight
  set try_code = "$&try"
  alterparam code = $try_code
  .include lib/trial.ctl
  if $trial_valid = 0
    set trial_fired = 1
  end
  if $trial_fired = 1
    set trim_code = $try_code
  end
end
echo "code = $trim_code"

* trimmed threshold
alterparam code = $trim_code
.include lib/bisect.ctl
if $bis_ok = 1
  echo "trimmed_e = $bis_value"
end
.endc
.end
