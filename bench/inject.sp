ISLET inject: charge from the injector into a held input
* ------------------------------------------------------------------------------
* inject.sp : Cinj (vcal_hi - vcal_lo) against the charge delivered
* ------------------------------------------------------------------------------
* The injector's output is held at 0.45 V, the input's operating level, by a
* bench charge amplifier (gain 1e6, 10 fF feedback), whose output step is the
* charge over 10 fF. Integrating the current of a holding source instead gave
* results that moved by 15 % with the time step.
* The 68.5 mV step gives 1000 e with Cinj at its typical 2.34 fF (this bench
* at tt), so the figure is the injected charge for a nominal 1000 e.

.param dsh=0 ripple=0 tripple=1 code=0 injon=1 tinj=20n
.param vcal_lo=0.2 vcal_step=0.0685
.include supplies.spice
.options method=gear reltol=1e-4

xinj    inj vcal_hi vcal_lo held avdd agnd islet_inject
xpins   code0 code1 code2 code3 inj islet_pins
vlevel  level 0 0.45
eamp    qout 0 level held 1e6
cfb     held qout 10f
rfb     held qout 1g
vcalhi  calhi 0 {vcal_lo + vcal_step}
vcallo  callo 0 {vcal_lo}
rcalhi  calhi vcal_hi 1k
rcallo  callo vcal_lo 1k
ccode0  code0 0 1f
ccode1  code1 0 1f
ccode2  code2 0 1f
ccode3  code3 0 1f

.control
set num_threads=1
tran 0.05n 80n 0 0.1n
meas tran before find v(qout) at=15n
meas tran after find v(qout) at=75n
* electrons into the input, positive; a reversed strobe gives a negative count
let charge_e = (after - before)*10f/1.602177e-19
print charge_e
.endc
.end
