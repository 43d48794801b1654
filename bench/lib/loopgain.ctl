* ------------------------------------------------------------------------------
* loopgain.ctl : loop gain and phase margin from a Tian probe pair
* ------------------------------------------------------------------------------
* Reads an ac plot of two copies of the opened loop. In the first a series
* source (+ on vload, - on vdrive) carries 1 V ac; in the second vinji joins
* iload to idrive and a 1 A ac source feeds idrive. Then
*   Tv = -v(vdrive)/v(vload),  Ti = -(1 + i(vinji))/i(vinji),
*   T  = (Tv Ti - 1)/(Tv + Ti + 2).
* Sets loop_margin (deg) at the last unity crossing, loop_worst_lag (deg),
* the deepest lag while |T| >= 1, and loop_dc (|T| at the first point). A lag
* of 180 deg or more above unity gain makes loop_margin 180 less that lag.

let loop_tv = -v(vdrive)/v(vload)
let loop_ti = -(1 + i(vinji))/i(vinji)
let loop_t = (loop_tv*loop_ti - 1)/(loop_tv + loop_ti + 2)
let loop_mag = mag(loop_t)
let loop_lag = -180/pi*cph(loop_t)
let loop_above = loop_mag >= 1
let loop_worst = vecmax(loop_lag*loop_above)
meas ac loop_f_unity when loop_mag=1 fall=last
meas ac loop_lag_unity find loop_lag at=loop_f_unity
let loop_m = 180 - loop_lag_unity
if loop_worst >= 180
  let loop_m = 180 - loop_worst
end
let loop_d = loop_mag[0]
set loop_margin = "$&loop_m"
set loop_worst_lag = "$&loop_worst"
set loop_dc = "$&loop_d"
