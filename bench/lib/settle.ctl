* ------------------------------------------------------------------------------
* settle.ctl : last time a signal lies outside its band
* ------------------------------------------------------------------------------
* Reads the vector settle_dev (the deviation from the operating point, V) of
* the current plot and settle_band (V). Sets settle_last to the last time at
* which |settle_dev| exceeds the band, or 0 when it never does.

let settle_a = abs(settle_dev)
let settle_t = time
let settle_n = length(settle_t)
let settle_k = 0
let settle_at = 0
while settle_k < settle_n
  if settle_a[settle_k] > $settle_band
    let settle_at = settle_t[settle_k]
  end
  let settle_k = settle_k + 1
end
set settle_last = "$&settle_at"
