* ------------------------------------------------------------------------------
* channel_open.spice : the channel with its preamplifier loop opened
* ------------------------------------------------------------------------------
* As islet_channel, but the core's out and fb pins come out as drive and load
* for a loop probe, and the sensor and bench sources are inside.

.include sensor.spice
.include bias.spice
.include supplies.spice

.subckt islet_open drive load avdd agnd
xcore   in drive load vref vth dp dn ipa icas ikrum idisc avdd agnd islet_core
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
