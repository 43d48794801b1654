ISLET test: ENC with the charge of the hit missing
* ------------------------------------------------------------------------------
* enc_no_charge.sp : enc.ctl without enc_charge
* ------------------------------------------------------------------------------
* As enc_ktc.sp, but enc_charge is never set, so ngspice must report an
* error and enc_ok must stay 0.

.param qhit=10000 thit=20n
vref  ref 0 0
cdet  out 0 1p
rleak out 0 10meg
ihit  0 out dc 0 ac 1 pwl(0 0 {thit} 0 {thit+1n} {qhit*2*1.602177e-19/5n} {thit+5n} 0)

.control
set enc_tran = "0.1n 200n 0 0.2n"
set enc_out = out
set enc_ref = ref
set enc_base = 15n
set enc_from = 20n
set enc_to = 200n
set enc_noise = "ihit dec 20 1 10g"
.include ../../bench/lib/enc.ctl
echo "enc_ok = $enc_ok"
echo "enc_value = $enc_value"
.endc
.end
