ISLET train: 64 injections of 1000 e at 1 us on transistors
* ------------------------------------------------------------------------------
* train.sp : baseline under a train of injections, run outside CI
* ------------------------------------------------------------------------------
* inj rises every 1 us and falls 500 ns later, so each 1000 e injection is
* followed by the opposite charge when the plate returns. The baseline is
* read just before the first and the last injection, and hit edges are
* counted with the threshold set for 1000 e as the hits bench found it at tt
* and 10 nA on the extracted core (16.3 mV above VREF, make test).

.param ileak=10n qhit=0 thit=1 dvth=0.0163 code=8
.param ikrum=10n itdac=24n dsh=0 ripple=0 tripple=1 sensor_ac=0
.param vcal_lo=0.2 vcal_step=0.0685 injon=0 tinj=1
.include ../netlist/islet_channel.spice
.include sensor.spice
.include bias.spice
.include supplies.spice
.options method=gear reltol=1e-4
.save v(hit) v(avdd) v(agnd) v(xdut.out) v(vref)

xdut    in hit vref vth vcal_hi vcal_lo inj code0 code1 code2 code3
+       ipa icas ikrum idisc idisc2 itdac avdd agnd islet_channel
xsensor in agnd islet_sensor
xbias   ipa icas ikrum idisc idisc2 itdac islet_bias
xvref   vref vth islet_vref
xpins   code0 code1 code2 code3 nc islet_pins
vinj    injraw 0 pulse(0 {dvdd} 2u 1n 1n 499n 1u 64)
rinj    injraw inj 1k
vcalhi  calhi 0 {vcal_lo + vcal_step}
vcallo  callo 0 {vcal_lo}
rcalhi  calhi vcal_hi 1k
rcallo  callo vcal_lo 1k
chit    hit agnd 10f
cnc     nc 0 1f

* the op starts from the comparator's idle state, as in channel.spice
.nodeset v(hit)=0

.control
set num_threads=1

.include lib/solver.ctl
tran 1n 67u 0 2n
let swing = v(xdut.out) - v(vref)
meas tran base_first find swing at=1.99u
meas tran base_last find swing at=65.99u
meas tran base_low min swing from=2u to=66u
let depression_mv = 1000*(base_first - base_last)
let undershoot_mv = 1000*(base_first - base_low)
print depression_mv undershoot_mv
set edge_from = 1.5u
set edge_to = 67u
.include lib/edges.ctl
echo "train_hits = $edge_count"
.endc
.end
