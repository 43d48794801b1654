ISLET plot_pulse: preamplifier output after a 1616 e hit, for the datasheet
* ------------------------------------------------------------------------------
* plot_pulse.sp : output pulse waveform written for the datasheet plot
* ------------------------------------------------------------------------------
* The waveform goes to pulse.txt in the run folder, as ns after the hit
* against mV above the baseline read 5 ns before the hit.

.param ileak=10n qhit=1616 thit=60n dvth=0.1 code=8
.param ikrum=10n itdac=24n dsh=0 injon=0 tinj=1 vcal=0.2
.param ripple=0 tripple=1 sensor_ac=0
.include channel.spice
.options method=gear reltol=1e-4
.save v(xdut.out) v(vref)

.control
set num_threads=1

.include lib/solver.ctl
tran 0.2n 360n 0 0.5n
let swing = v(xdut.out) - v(vref)
meas tran base find swing at=55n
meas tran top max swing from=60n to=360n

* waveform against time after the hit
let pulse_mv = 1000*(swing - base)
let after_hit_ns = 1e9*(time - 60n)
setscale after_hit_ns
wrdata pulse.txt pulse_mv

let peak_mv = 1000*(top - base)
print peak_mv
.endc
.end
