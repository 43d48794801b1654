ISLET model blocks: small-signal, step and trip runs for the model's parameters
* ------------------------------------------------------------------------------
* model_blocks.sp : amplifier, Krummenacher, load and trip of one corner
* ------------------------------------------------------------------------------
* Run by model.py. The loop is opened between out and fb for signals by a
* 1 MH choke, so that the operating point is the channel's own, and fb is held
* for signals by 1 F to a source that the runs drive. At 1 MHz and above the
* choke passes under 0.1 % of Cf's current, and in 700 ns under 0.1 pA more.
* A larger choke defeats the solver's transient fallback for the op. Every cell carries the
* loads that it has in the channel. model.py composes the deck at the row's
* leakage with the header and cells of the run.

.param ileak=10n qhit=0 thit=1 dvth=0 code=8
.param ikrum=10n itdac=24n dsh=0 injon=0 tinj=1 vcal=0.2
.param ripple=0 tripple=1 sensor_ac=0
.param in_hold=1e-18 fb_step=0 ac_in=0 ac_fb=0 ac_out=0 hit_start=0
.include sensor.spice
.include bias.spice
.include supplies.spice

xcore   in out fb vref vth dp dn ipa icas ikrum idisc avdd agnd islet_core
xdisc   dp dn hit idisc2 avdd agnd islet_disc
xtdac   code0 code1 code2 code3 dp dn itdac avdd agnd islet_tdac
xinj    inj vcal_hi vcal_lo in avdd agnd islet_inject
xsensor in agnd islet_sensor
xbias   ipa icas ikrum idisc idisc2 itdac islet_bias
xvref   vref vthgen islet_vref
vinj    inj 0 0
vdvdd   dvdd 0 {dvdd}
rdvdd   dvdd 0 1meg
vcode0  c0raw 0 0
vcode1  c1raw 0 0
vcode2  c2raw 0 0
vcode3  c3raw 0 {dvdd}
rcode0  c0raw code0 1k
rcode1  c1raw code1 1k
rcode2  c2raw code2 1k
rcode3  c3raw code3 1k
vvth    vthraw 0 0.45
rvth    vthraw vth 1k
vcalhi  vcal_hi 0 {vcal}
vcallo  vcal_lo 0 {vcal}
chit    hit agnd 10f

* channel wire loads, as in islet_channel
cw_dp   dp  agnd 4f
cw_dn   dn  agnd 4f
cw_hit  hit agnd 3f
cw_in   in  agnd 2f

* loop opened for signals
lbreak  out fb 1meg
cfbhold fb fbac 1
vfbac   fbac 0 dc 0 ac {ac_fb} pwl(0 0 10n 0 11n {fb_step})
cinhold in inac {in_hold}
vinac   inac 0 0
iin     0 in dc 0 ac {ac_in}
iout    0 out dc 0 ac {ac_out}

.nodeset v(hit)={hit_start}

.control
set num_threads=1

.include lib/solver.ctl

* One op serves the ac runs, which change only ac magnitudes and the input
* hold by alter, so that none of them can land on another solution.
op
echo "op_in_v = $&v(in)"

* current into the input at 1 MHz, fb held
alter iin acmag=1
ac lin 1 1meg 1meg
let c_total = imag(1/v(in))/(2*pi*frequency)
let c_f = imag(i(vfbac)/v(in))/(2*pi*frequency)
let gain_re = real(v(out)/v(in))
let gain_im = imag(v(out)/v(in))
echo "c_total = $&c_total"
echo "c_f = $&c_f"
echo "gain_re = $&gain_re"
echo "gain_im = $&gain_im"
destroy $curplot

* fb driven at 100 MHz: the load on fb, and what reaches the input besides Cf
alter iin acmag=0
alter vfbac acmag=1
ac lin 1 100meg 100meg
let c_fb_total = -imag(i(vfbac))/(2*pi*frequency)
let in_re = real(v(in))
echo "c_fb_total = $&c_fb_total"
echo "in_re = $&in_re"
destroy $curplot

* current into out at 1 MHz and 30 MHz, the input held
alter vfbac acmag=0
alter iout acmag=1
alter cinhold c=1
ac lin 1 1meg 1meg
let y_out = real(1/v(out))
echo "y_out = $&y_out"
destroy $curplot
ac lin 1 30meg 30meg
let c_out_own = imag(1/v(out))/(2*pi*frequency)
echo "c_out_own = $&c_out_own"
destroy $curplot
alter iout acmag=0
alter cinhold c=1e-18

* small and large steps on fb, the input free
alterparam fb_step=2m
reset
tran 1n 700n 0 2n
wrdata step_small.txt v(in)
destroy all
alterparam fb_step=0.2
reset
tran 1n 700n 0 2n
wrdata step_large.txt v(in)
destroy all

* Trip of the discriminator against VTH at code 8, VTH falling (a rising
* signal), then rising for the hysteresis. The DAC step comes from pulse
* thresholds in model.py, not from these sweeps.
alterparam fb_step=0
reset
op
let base = v(fb)
let top = base + 0.035
let bottom = base - 0.035
let level = v(dvdd)
echo "baseline_v = $&base"
set sweep_top = "$&top"
set sweep_bottom = "$&bottom"
set level = "$&level"
destroy all
dc vvth $sweep_top $sweep_bottom -0.1m
let fire_v = 0
meas dc fire_v when v(hit)=0.6 rise=1
if fire_v > 0
  echo "fire_8 = $&fire_v"
end
destroy $curplot

* The release sweep starts with hit high, from a solve that starts there,
* since a cold op with VTH below the baseline can fail on the comparator.
alterparam hit_start = $level
reset
dc vvth $sweep_bottom $sweep_top 0.1m
let release_v = 0
meas dc release_v when v(hit)=0.6 fall=1
if release_v > 0
  echo "release_8 = $&release_v"
end
.endc
.end
