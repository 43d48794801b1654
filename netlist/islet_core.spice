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
.ends
