* ------------------------------------------------------------------------------
* channel_open.spice : the channel with its preamplifier loop opened
* ------------------------------------------------------------------------------
* As islet_channel without its core, with the sensor and bench sources
* inside. The deck places the core itself, with its out and fb pins apart for
* a loop probe, so that probes of the core's inner nets name the core from the
* top level, which is where the extracted core's flat names are mapped.

.include sensor.spice
.include bias.spice
.include supplies.spice

.subckt islet_open in vref vth dp dn ipa icas ikrum idisc avdd agnd
xdisc   dp dn hit idisc2 avdd agnd islet_disc
xtdac   code0 code1 code2 code3 dp dn itdac avdd agnd islet_tdac
xinj    inj vcal_hi vcal_lo in avdd agnd islet_inject
cw_dp   dp  agnd 4f
cw_dn   dn  agnd 4f
cw_hit  hit agnd 3f
cw_in   in  agnd 2f
chit    hit agnd 10f

xsensor in agnd islet_sensor
xbias   ipa icas ikrum idisc idisc2 itdac islet_bias
xvref   vref vth islet_vref
xpins   code0 code1 code2 code3 inj islet_pins
vcalhi  calhi 0 {vcal}
vcallo  callo 0 {vcal}
rcalhi  calhi vcal_hi 1k
rcallo  callo vcal_lo 1k
.ends
