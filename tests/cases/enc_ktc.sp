ISLET test: ENC of a capacitor, the kTC noise charge
* ------------------------------------------------------------------------------
* enc_ktc.sp : known answer for enc.ctl
* ------------------------------------------------------------------------------
* 1 pF with 10 Mohm across it at 27 C. The output noise is sqrt(kT/C) =
* 64.37 uV and 10000 e give a 1.602 mV peak, so ENC = sqrt(kTC)/q = 401.8 e.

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
set enc_charge = 10000
set enc_noise = "ihit dec 20 1 10g"
.include ../../bench/lib/enc.ctl
echo "enc_ok = $enc_ok"
echo "enc_value = $enc_value"
.endc
.end
