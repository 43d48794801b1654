ISLET core: charge sensitivity of the drawn core alone
* ------------------------------------------------------------------------------
* core.sp : the core with fb on out, under a 1616 e hit
* ------------------------------------------------------------------------------
* The discriminator pair drives the PMOS mirror load of islet_disc. The two
* bias outputs that no block of the core takes end in 1 Mohm.

.param ileak=10n qhit=1616 thit=60n dvth=0.1
.param ikrum=10n itdac=24n sensor_ac=0
.include sensor.spice
.include bias.spice
.options method=gear reltol=1e-4
.save v(out) v(vref)

vavdd   avdd 0 {vdd}
vagnd   agnd 0 0

xcore   in out out vref vth dp dn ipa icas ikrum idisc avdd agnd islet_core
xsensor in agnd islet_sensor
xbias   ipa icas ikrum idisc idisc2 itdac islet_bias
xvref   vref vth islet_vref
rdisc2  idisc2 0 1meg
rtdac   itdac  0 1meg

* mirror load of the pair
xl1     dp dp avdd avdd sg13_lv_pmos w=1u l=2u ng=1
xl2     dn dp avdd avdd sg13_lv_pmos w=1u l=2u ng=1

.control
set num_threads=1
tran 0.2n 460n 0 0.5n
let swing = v(out) - v(vref)
meas tran base find swing at=55n
meas tran top max swing from=60n to=460n

* 1616 e is 0.2589 fC
let gain_mv_fc = 1000*(top - base)/(1616*1.602177e-4)
print gain_mv_fc
.endc
.end
