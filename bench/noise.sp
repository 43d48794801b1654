ISLET noise: equivalent noise charge from .noise
* ------------------------------------------------------------------------------
* noise.sp : output noise over the 1616 e peak
* ------------------------------------------------------------------------------
* The output noise is integrated from 1 Hz to 10 GHz and divided by the peak
* that one electron gives, taken from a 1616 e hit on the same circuit.
* ngspice devices are silent in a transient, so this is an estimate from
* .noise, and the discriminator's own bandwidth is left out.

.param ileak=10n qhit=1616 thit=60n dvth=0.1 vref_offset=-0.02 code=8
.param ikrum=10n itdac=24n dsh=0 injon=0 tinj=1 vcal=0.2
.param ripple=0 tripple=1 sensor_ac=1
.include channel.spice
.options method=gear reltol=1e-4
.save v(xdut.out) v(vref)

.control
set num_threads=1
tran 0.2n 460n 0 0.5n
let swing = v(xdut.out) - v(vref)
meas tran base find swing at=55n
meas tran top max swing from=60n to=460n
let volts_per_e = (top - base)/1616
set per_e = "$&volts_per_e"

save all
noise v(xdut.out) i.xsensor.ihit dec 20 1 10g
setplot noise2
let enc_e = onoise_total/$per_e
let noise_uv = 1e6*onoise_total
print noise_uv enc_e
.endc
.end
