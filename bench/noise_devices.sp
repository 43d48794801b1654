ISLET noise by device: each device's share of the output noise
* ------------------------------------------------------------------------------
* noise_devices.sp : ENC of each noise source, outside CI
* ------------------------------------------------------------------------------
* As the noise bench, at 1 nA. Every source's integrated output noise is
* written to noise_devices.txt in the run folder, for bench/noise_shares.py,
* which divides it by the peak of one electron (per_e below). An extracted
* core names its devices X0, X1 and so on, which the run's cells.spice maps
* to their nets.

.param ileak=1n qhit=1616 thit=60n dvth=0.1 code=8
.param ikrum=10n itdac=24n dsh=0 injon=0 tinj=1 vcal=0.2
.param ripple=0 tripple=1 sensor_ac=1
.include channel.spice
.options method=gear reltol=1e-4
.save v(xdut.out) v(vref)

.control
set num_threads=1

.include lib/solver.ctl

* one electron's peak
tran 0.2n 460n 0 0.5n
let swing = v(xdut.out) - v(vref)
meas tran level find swing at=55n
meas tran top max swing from=60n to=460n
let per_e = (top - level)/1616
set per_e_v = "$&per_e"
destroy $curplot

* integrated noise of every source, in electrons
save all
noise v(xdut.out) i.xsensor.ihit dec 20 1 10g 1
let enc_e = onoise_total/$per_e_v
echo "enc_e = $&enc_e"
echo "per_e_v = $per_e_v"
set width = 400
print all > noise_devices.txt
.endc
.end
