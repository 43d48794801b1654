ISLET loop: phase margin of the preamplifier loop, Krummenacher headroom
* ------------------------------------------------------------------------------
* loop.sp : Tian probe at the preamplifier output
* ------------------------------------------------------------------------------
* The loop is opened between the amplifier output and its feedback side,
* which carries Cf and the fast and slow Krummenacher paths. Two copies of the
* open channel take the voltage and the current injection in one ac run.
* The probe arithmetic and the margin are in lib/loopgain.ctl.

.param ileak=10n qhit=0 thit=60n dvth=0.03 vref_offset=-0.02 code=8
.param ikrum=10n itdac=24n dsh=0 injon=0 tinj=1 vcal=0.2
.param ripple=0 tripple=1 sensor_ac=0
.include channel_open.spice
.options method=gear reltol=1e-4

* voltage injection
xv      vdrive vload avdd agnd islet_open
vinjv   vload vdrive dc 0 ac 1

* current injection
xi      idrive iload avdd agnd islet_open
vinji   iload idrive dc 0
iinji   0 idrive dc 0 ac 1

.control
set num_threads=1

* headroom of the Krummenacher stack, nominal and with the rails moved
op
let tail_nom = v(xv.xcore.xkrum.tail) - v(agnd)
let ref_nom = v(xv.in) - v(xv.xcore.xkrum.tail)
set tail_nom_s = "$&tail_nom"
set ref_nom_s = "$&ref_nom"
alterparam dsh = 0.035
reset
op
let tail_sh = v(xv.xcore.xkrum.tail) - v(agnd)
let ref_sh = v(xv.in) - v(xv.xcore.xkrum.tail)
let vds_tail_v = min(tail_sh, $tail_nom_s)
let vds_ref_v = min(ref_sh, $ref_nom_s)
let vds_tail_nom_v = $tail_nom_s
let vds_ref_nom_v = $ref_nom_s
print vds_tail_v vds_ref_v vds_tail_nom_v vds_ref_nom_v
alterparam dsh = 0
reset

ac dec 40 1 10g
.include lib/loopgain.ctl
echo "phase_margin_deg = $loop_margin"
echo "worst_lag_deg = $loop_worst_lag"
echo "dc_loop_gain = $loop_dc"
.endc
.end
