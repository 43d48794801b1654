* ------------------------------------------------------------------------------
* cosim_channel.sp : channel, bench references and injection levels
* ------------------------------------------------------------------------------
* Shared by cosim_search.sp and cosim.sp, which differ only in what drives
* the code and inj pins. The injector steps by vcal_step, which gives 1000 e
* with Cinj at its typical value, as in inject.sp.

.include ../netlist/islet_channel.spice
.include sensor.spice
.include bias.spice
.include supplies.spice

xdut    in hit vref vth vcal_hi vcal_lo inj code0 code1 code2 code3
+       ipa icas ikrum idisc idisc2 itdac avdd agnd islet_channel
xsensor in agnd islet_sensor
xbias   ipa icas ikrum idisc idisc2 itdac islet_bias
xvref   vref vth islet_vref

vcalhi  calhi 0 {vcal_lo + vcal_step}
vcallo  callo 0 {vcal_lo}
rcalhi  calhi vcal_hi 1k
rcallo  callo vcal_lo 1k
chit    hit agnd 10f

* the op starts from the comparator's idle state, as in channel.spice
.nodeset v(hit)=0
