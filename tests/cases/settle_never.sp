ISLET test: settling of an exponential that outlasts the run
* ------------------------------------------------------------------------------
* settle_never.sp : settle.ctl and the power bench's end-of-run test
* ------------------------------------------------------------------------------
* An RC charge to 1 V with tau = 50 us is still 300 mV short at 60 us, so the
* last time outside the band is the last point, and the power bench's test
* must find that it never settled.

vstep in 0 pwl(0 0 1n 1)
r1    in out 50k
c1    out 0 1n

.control
tran 10n 60u 0 20n
let settle_dev = v(out) - 1
set settle_band = 1e-3
.include ../../bench/lib/settle.ctl
echo "settle_last = $settle_last"
let last_time = time[length(time)-1]
let settled = 0
if $settle_last < last_time
  let settled = 1
end
echo "settled = $&settled"
.endc
.end
