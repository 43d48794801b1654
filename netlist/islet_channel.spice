* ------------------------------------------------------------------------------
* islet_channel.spice : one ISLET readout channel
* ------------------------------------------------------------------------------

.subckt islet_channel in hit vref vth vcal_hi vcal_lo inj code0 code1 code2 code3
+ ipa icas ikrum idisc idisc2 itdac avdd agnd
xcore in out out vref vth dp dn ipa icas ikrum idisc avdd agnd islet_core
xdisc dp dn hit idisc2 avdd agnd islet_disc
xtdac code0 code1 code2 code3 dp dn itdac avdd agnd islet_tdac
xinj inj vcal_hi vcal_lo in avdd agnd islet_inject

* estimated wire loads between the blocks
cw_dp    dp    agnd 4f
cw_dn    dn    agnd 4f
cw_hit   hit   agnd 3f
cw_in    in    agnd 2f
.ends
