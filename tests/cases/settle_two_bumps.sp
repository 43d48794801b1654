ISLET test: settling of an exponential with a late bump
* ------------------------------------------------------------------------------
* settle_two_bumps.sp : settle.ctl takes the last time outside the band
* ------------------------------------------------------------------------------
* An RC charge to 1 V with tau = 5 us leaves the 1 mV band at 34.54 us. A
* 2 mV bump from 45 to 46 us comes after it, so the answer is 46 us, not
* 34.54 us. A second run without the bump must give 34.54 us.

.param bump=2m
vstep in 0 pwl(0 0 1n 1)
r1    in out 5k
c1    out 0 1n
vbump add 0 pwl(0 0 45u 0 45.01u {bump} 46u {bump} 46.01u 0)
esum  sum 0 out add 1
rsum  sum 0 1meg

.control
tran 10n 60u 0 20n
let settle_dev = v(sum) - 1
set settle_band = 1e-3
.include ../../bench/lib/settle.ctl
echo "with_bump = $settle_last"
alterparam bump = 0
reset
tran 10n 60u 0 20n
let settle_dev = v(sum) - 1
.include ../../bench/lib/settle.ctl
echo "without_bump = $settle_last"
.endc
.end
