ISLET noise: equivalent noise charge from .noise
* ------------------------------------------------------------------------------
* noise.sp : output noise over the 1616 e peak
* ------------------------------------------------------------------------------
* The output noise is integrated from 1 Hz to 10 GHz and divided by the peak
* that one electron gives, taken from a 1616 e hit on the same circuit.
* ngspice devices are silent in a transient, so this is an estimate from
* .noise, and the discriminator's own bandwidth is left out.

.param ileak=10n qhit=1616 thit=60n dvth=0.1 code=8
.param ikrum=10n itdac=24n dsh=0 injon=0 tinj=1 vcal=0.2
.param ripple=0 tripple=1 sensor_ac=1
.include channel.spice
.options method=gear reltol=1e-4
.save v(xdut.out) v(vref)

.control
set num_threads=1

.include lib/solver.ctl
set enc_tran = "0.2n 460n 0 0.5n"
set enc_out = xdut.out
set enc_ref = vref
set enc_base = 55n
set enc_from = 60n
set enc_to = 460n
set enc_charge = 1616
set enc_noise = "i.xsensor.ihit dec 20 1 10g"
.include lib/enc.ctl
if $enc_ok = 1
  echo "enc_e = $enc_value"
  let noise_uv = 1e6*$enc_rms_v
  print noise_uv
end
.endc
.end
