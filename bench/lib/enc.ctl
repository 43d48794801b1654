* ------------------------------------------------------------------------------
* enc.ctl : equivalent noise charge, output noise over the peak of one electron
* ------------------------------------------------------------------------------
* Reads enc_tran (arguments of tran), enc_out and enc_ref (nodes whose
* difference is the signal), enc_base (time before the hit), enc_from and
* enc_to (window of the peak), enc_charge (electrons of the hit) and enc_noise
* (arguments of noise after the output, that is the input source and the
* sweep). Sets enc_value in electrons rms, and enc_ok to 0 when the hit gave
* no positive peak.

set enc_ok = 0
unset enc_value
tran $enc_tran
let enc_swing = v($enc_out) - v($enc_ref)
meas tran enc_level find enc_swing at=$enc_base
meas tran enc_top max enc_swing from=$enc_from to=$enc_to
let enc_per_e = (enc_top - enc_level)/$enc_charge
set enc_per_e_v = "$&enc_per_e"
destroy $curplot

save all
noise v($enc_out) $enc_noise
let enc_rms = onoise_total
set enc_rms_v = "$&enc_rms"
if $enc_per_e_v > 0
  let enc_e_value = $enc_rms_v/$enc_per_e_v
  set enc_value = "$&enc_e_value"
  set enc_ok = 1
end
