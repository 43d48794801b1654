* ------------------------------------------------------------------------------
* bias.spice : bench bias currents and the VREF generator
* ------------------------------------------------------------------------------
* Currents leave the bench through 10 Gohm and a 0.5 pF pad, as a
* periphery current DAC would. ipa is a sink, the others are sources.
* itdac falls as 1/T (itdac at 27 C), as a periphery VBE/R reference nearly
* does. The discriminator pair runs in weak inversion, so a fixed current
* would move its trip by a step that grows as T.

.subckt islet_bias ipa icas ikrum idisc idisc2 itdac
iipa    ipa    0  0.8u
iicas   0  icas    0.1u
iikrum  0  ikrum   {ikrum}
iidisc  0  idisc   0.25u
iidisc2 0  idisc2  0.1u
bitdac  0  itdac   i = {itdac}*300.15/(temper + 273.15)
rpa     ipa    0  10g
rcas    icas   0  10g
rkrum   ikrum  0  10g
rdisc   idisc  0  10g
rdisc2  idisc2 0  10g
rtdac   itdac  0  10g
cpa     ipa    0  0.5p
ccas    icas   0  0.5p
ckrum   ikrum  0  0.5p
cdisc   idisc  0  0.5p
cdisc2  idisc2 0  0.5p
ctdac   itdac  0  0.5p
.ends

* VREF from one finger of the input device at its current density, on
* bench ground, shifted by vref_offset; VTH sits dvth above VREF
.subckt islet_vref vref vth
irep    0  rep  4u
xrep    rep rep 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
voff    vraw rep {vref_offset}
rref    vraw vref 1k
cref    vref 0 1p
vdvth   vthraw vraw {dvth}
rvth    vthraw vth 1k
cvth    vth 0 1p
.ends
