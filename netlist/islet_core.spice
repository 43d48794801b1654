* ------------------------------------------------------------------------------
* islet_core.spice : preamplifier, Krummenacher and discriminator pair
* ------------------------------------------------------------------------------
* The amplifier output (out) and the feedback side (fb: Cf, the Krummenacher
* gate and the discriminator gate) leave on two pins. The channel joins them,
* and the loop bench opens them to insert its probe.

.subckt islet_core in out fb vref vth dp dn ipa icas ikrum idisc avdd agnd
xpre in out fb ipa icas avdd agnd islet_preamp
xkrum in fb vref ikrum avdd agnd islet_krum
xpair fb vth dp dn idisc agnd islet_discpair

* estimated wire loads, removed once the core is extracted
cw_in   in  agnd 3f
cw_out  out agnd 2f
cw_fb   fb  agnd 2f
cw_dp   dp  agnd 1f
cw_dn   dn  agnd 1f
.ends
