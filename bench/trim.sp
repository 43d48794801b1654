ISLET trim: threshold of one mismatch sample at one code
* ------------------------------------------------------------------------------
* trim.sp : trip charge of a sensor hit at the code of the run
* ------------------------------------------------------------------------------
* Run by trim.py and model.py after trim_references.sp, at codes 0, 8 and 15
* for the DAC step and, in the trim bench, at the code that islet_trim found.
* VREF and VTH are one fixed setting for every sample, as on a chip, taken
* from the bench generator on a run without mismatch with VTH at 1000 e for
* code 8. The window reaches from no charge, since code 0 of a low sample
* lies near or below it, to 3000 e for code 15 of a high one.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/references.spice
.include $SIGNOFF_DIR/code.spice

.param ileak=10n qhit=0 thit=60n dvth=0 vref_offset=0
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
set bis_lo = 0
set bis_hi = 3000
set bis_steps = 10

.include lib/bisect.ctl
if $bis_ok = 1
  echo "threshold_e = $bis_value"
end
.endc
.end
