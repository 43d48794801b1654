ISLET pulse: charge sensitivity, peaking time and baseline
* ------------------------------------------------------------------------------
* pulse.sp : preamplifier response to a 1616 e hit
* ------------------------------------------------------------------------------

.param ileak=10n qhit=1616 thit=60n dvth=0.1 code=8
.param ikrum=10n itdac=24n dsh=0 injon=0 tinj=1 vcal=0.2
.param ripple=0 tripple=1 sensor_ac=0
.include channel.spice
.options method=gear reltol=1e-4
.save v(xdut.out) v(vref)

.control
set num_threads=1

.include lib/solver.ctl
tran 0.2n 460n 0 0.5n
let swing = v(xdut.out) - v(vref)
meas tran base find swing at=55n
meas tran top max swing from=60n to=460n
let crest = top - 10e-6
meas tran tpeak when swing=crest rise=1 from=60n

* 1616 e is 0.2589 fC
let gain_mv_fc = 1000*(top - base)/(1616*1.602177e-4)
let peaking_ns = 1e9*(tpeak - 60n)
let baseline_mv = 1000*base
print gain_mv_fc peaking_ns baseline_mv
.endc
.end
