* ------------------------------------------------------------------------------
* channel.spice : the channel in its bench, shared by the transient decks
* ------------------------------------------------------------------------------
* The deck sets ileak, qhit, thit, dvth, vref_offset, code, ikrum, itdac,
* dsh, injon, tinj and vcal. The hit output drives 10 fF of pixel logic.

.include ../netlist/islet_channel.spice
.include sensor.spice
.include bias.spice
.include supplies.spice

xdut    in hit vref vth vcal_hi vcal_lo inj code0 code1 code2 code3
+       ipa icas ikrum idisc idisc2 itdac avdd agnd islet_channel
xsensor in agnd islet_sensor
xbias   ipa icas ikrum idisc idisc2 itdac islet_bias
xvref   vref vth islet_vref
xpins   code0 code1 code2 code3 inj islet_pins

vcalhi  calhi 0 {vcal}
vcallo  callo 0 {vcal}
rcalhi  calhi vcal_hi 1k
rcallo  callo vcal_lo 1k
chit    hit agnd 10f

* With the threshold near the baseline the op can land on the comparator's
* balanced, unstable point, from which the transient may start with hit
* high. The nodeset starts the solve from the idle state.
.nodeset v(hit)=0
