* ------------------------------------------------------------------------------
* bias.spice : bench bias currents and the VREF generator
* ------------------------------------------------------------------------------
* Currents leave the bench through 10 Gohm and a 0.5 pF pad, as a
* periphery current DAC would. ipa is a sink, the others are sources.
* bias_scale moves every current together, as an error of the periphery's
* reference would.
*
* itdac and icas fall as 1/T (their value at 27 C), as a periphery VBE/R
* reference nearly does. Each comes from 100 V through a resistor that
* grows as T, since behavioural sources of 1/T in their place ended the
* loop bench's op in NaN. The discriminator pair runs in weak inversion, so a
* fixed itdac would move its trip by a step that grows as T. The cascode
* diode runs in strong inversion, whose overdrive grows with T faster than
* the input device's vdss, so a falling icas holds the input device's drain
* 30 to 45 mV above its vdss at every corner.

.param bias_scale = 1

.subckt islet_bias ipa icas ikrum idisc idisc2 itdac
iipa    ipa    0  {0.8u*bias_scale}
iikrum  0  ikrum   {ikrum*bias_scale}
iidisc  0  idisc   {0.25u*bias_scale}
iidisc2 0  idisc2  {0.1u*bias_scale}
vtdac   tdacref 0  100
rtdacs  tdacref itdac  {(100 - 0.6)/itdac/bias_scale} tc1 = 3.3317e-3 noisy = 0
vcasref casref  0  100
rcass   casref  icas   {(100 - 0.5)/0.245u/bias_scale} tc1 = 3.3317e-3 noisy = 0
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
* bench ground, shifted by vref_offset; VTH sits dvth above VREF. The
* offset shares the input node between the preamplifier stack and the
* Krummenacher pair (the stack budget in doc/design_review.rst).

.param vref_offset = -0.038

.subckt islet_vref vref vth
irep    0  rep  {4u*bias_scale}
xrep    rep rep 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=1
voff    vraw rep {vref_offset}
rref    vraw vref 1k
cref    vref 0 1p
vdvth   vthraw vraw {dvth}
rvth    vthraw vth 1k
cvth    vth 0 1p
.ends
