ISLET loop: phase margin, Krummenacher headroom and saturation margins
* ------------------------------------------------------------------------------
* loop.sp : Tian probe at the preamplifier output
* ------------------------------------------------------------------------------
* The loop is opened between the amplifier output and its feedback side,
* which carries Cf and the fast and slow Krummenacher paths. Two copies of the
* open channel take the voltage and the current injection in one ac run.
* The probe arithmetic and the margin are in lib/loopgain.ctl.

* ------------------------------------------------------------------------------
* Shadow device sizes, copied from the schematics
* ------------------------------------------------------------------------------
*       width             length             fingers
.param  m1_w  = 1.8u      m1_l  = 0.13u      m1_ng  = 2
.param  m2_w  = 48u       m2_l  = 1u         m2_ng  = 12
.param  m3_w  = 5u        m3_l  = 3u         m3_ng  = 10
.param  kr_w  = 0.3u      kr_l  = 16u        kr_ng  = 2
.param  ko_w  = 0.3u      ko_l  = 16u        ko_ng  = 2
.param  k1a_w = 2u        k1a_l = 20u        k1a_ng = 1
.param  ps_w  = 0.15u     ps_l  = 20u        ps_ng  = 1
.param  pc_w  = 0.5u      pc_l  = 2u         pc_ng  = 1
.param  dt_w  = 10u       dt_l  = 2u         dt_ng  = 5

.param ileak=10n qhit=0 thit=60n dvth=0.03 code=8
.param ikrum=10n itdac=24n dsh=0 injon=0 tinj=1 vcal=0.2
.param ripple=0 tripple=1 sensor_ac=0 check_shadows=0
.include channel_open.spice
.options method=gear reltol=1e-4

* voltage injection
xcorev  inv vdrive vload vrefv vthv dpv dnv ipav icasv ikrumv idiscv avdd agnd islet_core
xv      inv vrefv vthv dpv dnv ipav icasv ikrumv idiscv avdd agnd islet_open
vinjv   vload vdrive dc 0 ac 1

* current injection
xcorei  ini idrive iload vrefi vthi dpi dni ipai icasi ikrumi idisci avdd agnd islet_core
xi      ini vrefi vthi dpi dni ipai icasi ikrumi idisci avdd agnd islet_open
vinji   iload idrive dc 0
iinji   0 idrive dc 0 ac 1

* the op starts from the comparator's idle state, as in channel.spice
.nodeset v(xv.hit)=0 v(xi.hit)=0

* ------------------------------------------------------------------------------
* Shadow devices
* ------------------------------------------------------------------------------
* Once the core is extracted its devices are renumbered, so vdss cannot be
* read from them. Each shadow is the kit device at the same size, with its
* terminals copied from the real device's nodes in xv, and reports its vdss.

* input device XM1, cascode XM2, PMOS load XM3 (islet_preamp)
xsh_m1   sh_m1_d sh_m1_g sh_m1_s sh_m1_b sg13_lv_nmos w={m1_w} l={m1_l} ng={m1_ng}
bsh_m1_d sh_m1_d 0 v = v(xcorev.xpre.x)
bsh_m1_g sh_m1_g 0 v = v(inv)
bsh_m1_s sh_m1_s 0 v = v(agnd)
bsh_m1_b sh_m1_b 0 v = v(agnd)

xsh_m2   sh_m2_d sh_m2_g sh_m2_s sh_m2_b sg13_lv_nmos w={m2_w} l={m2_l} ng={m2_ng}
bsh_m2_d sh_m2_d 0 v = v(vdrive)
bsh_m2_g sh_m2_g 0 v = v(icasv)
bsh_m2_s sh_m2_s 0 v = v(xcorev.xpre.x)
bsh_m2_b sh_m2_b 0 v = v(agnd)

xsh_m3   sh_m3_d sh_m3_g sh_m3_s sh_m3_b sg13_lv_pmos w={m3_w} l={m3_l} ng={m3_ng}
bsh_m3_d sh_m3_d 0 v = v(vdrive)
bsh_m3_g sh_m3_g 0 v = v(xcorev.xpre.vpf)
bsh_m3_s sh_m3_s 0 v = v(avdd)
bsh_m3_b sh_m3_b 0 v = v(avdd)

* pair XKR and XKO, tail XK1a, source XPS and its cascode XPC (islet_krum)
xsh_kr   sh_kr_d sh_kr_g sh_kr_s sh_kr_b sg13_lv_nmos w={kr_w} l={kr_l} ng={kr_ng}
bsh_kr_d sh_kr_d 0 v = v(inv)
bsh_kr_g sh_kr_g 0 v = v(vrefv)
bsh_kr_s sh_kr_s 0 v = v(xcorev.xkrum.tail)
bsh_kr_b sh_kr_b 0 v = v(agnd)

xsh_ko   sh_ko_d sh_ko_g sh_ko_s sh_ko_b sg13_lv_nmos w={ko_w} l={ko_l} ng={ko_ng}
bsh_ko_d sh_ko_d 0 v = v(xcorev.xkrum.slow)
bsh_ko_g sh_ko_g 0 v = v(vload)
bsh_ko_s sh_ko_s 0 v = v(xcorev.xkrum.tail)
bsh_ko_b sh_ko_b 0 v = v(agnd)

xsh_k1a   sh_k1a_d sh_k1a_g sh_k1a_s sh_k1a_b sg13_lv_nmos w={k1a_w} l={k1a_l} ng={k1a_ng}
bsh_k1a_d sh_k1a_d 0 v = v(xcorev.xkrum.tail)
bsh_k1a_g sh_k1a_g 0 v = v(ikrumv)
bsh_k1a_s sh_k1a_s 0 v = v(agnd)
bsh_k1a_b sh_k1a_b 0 v = v(agnd)

xsh_ps   sh_ps_d sh_ps_g sh_ps_s sh_ps_b sg13_lv_pmos w={ps_w} l={ps_l} ng={ps_ng}
bsh_ps_d sh_ps_d 0 v = v(xcorev.xkrum.ycas)
bsh_ps_g sh_ps_g 0 v = v(xcorev.xkrum.slow)
bsh_ps_s sh_ps_s 0 v = v(avdd)
bsh_ps_b sh_ps_b 0 v = v(avdd)

xsh_pc   sh_pc_d sh_pc_g sh_pc_s sh_pc_b sg13_lv_pmos w={pc_w} l={pc_l} ng={pc_ng}
bsh_pc_d sh_pc_d 0 v = v(inv)
bsh_pc_g sh_pc_g 0 v = v(xcorev.xkrum.vcp)
bsh_pc_s sh_pc_s 0 v = v(xcorev.xkrum.ycas)
bsh_pc_b sh_pc_b 0 v = v(xcorev.xkrum.ycas)

* discriminator tail XDT (islet_discpair)
xsh_dt   sh_dt_d sh_dt_g sh_dt_s sh_dt_b sg13_lv_nmos w={dt_w} l={dt_l} ng={dt_ng}
bsh_dt_d sh_dt_d 0 v = v(xcorev.xpair.dt)
bsh_dt_g sh_dt_g 0 v = v(idiscv)
bsh_dt_s sh_dt_s 0 v = v(agnd)
bsh_dt_b sh_dt_b 0 v = v(agnd)

* check_shadows = 1 compares each shadow's current with the real device's,
* which only the schematic netlist can name
vcheck  check 0 {check_shadows}

.control
set num_threads=1

.include lib/solver.ctl


set sat_nmos = ( m1 m2 kr ko k1a dt )
set sat_pmos = ( m3 ps pc )
set real_nmos = ( xcorev.xpre.xm1 xcorev.xpre.xm2 xcorev.xkrum.xkr xcorev.xkrum.xko xcorev.xkrum.xk1a xcorev.xpair.xdt )
set real_pmos = ( xcorev.xpre.xm3 xcorev.xkrum.xps xcorev.xkrum.xpc )

* nominal rails
op
let tail_nom = v(xcorev.xkrum.tail) - v(agnd)
let ref_nom = v(inv) - v(xcorev.xkrum.tail)
set tail_nom_s = "$&tail_nom"
set ref_nom_s = "$&ref_nom"
unset sat_before
.include lib/saturation.ctl
set sat_before = $curplot
foreach label $sat_nmos $sat_pmos
  let sat_value = sat_{$label}
  echo "sat_{$label}_v = $&sat_value"
end

if v(check) > 0.5
  let k = 1
  while k <= $#sat_nmos
    set i = "$&k"
    let shadow_ids = @n.xsh_{$sat_nmos[$i]}.nsg13_lv_nmos[ids]
    let real_ids = @n.{$real_nmos[$i]}.nsg13_lv_nmos[ids]
    let error_pct = 100*(shadow_ids - real_ids)/real_ids
    echo "shadow $sat_nmos[$i]: real $&real_ids A, shadow $&shadow_ids A, $&error_pct %"
    let k = k + 1
  end
  let k = 1
  while k <= $#sat_pmos
    set i = "$&k"
    let shadow_ids = @n.xsh_{$sat_pmos[$i]}.nsg13_lv_pmos[ids]
    let real_ids = @n.{$real_pmos[$i]}.nsg13_lv_pmos[ids]
    let error_pct = 100*(shadow_ids - real_ids)/real_ids
    echo "shadow $sat_pmos[$i]: real $&real_ids A, shadow $&shadow_ids A, $&error_pct %"
    let k = k + 1
  end
end

* least nominal margin of the nine
let sat_nominal = sat_m1
foreach label $sat_nmos $sat_pmos
  let sat_nominal = min(sat_nominal, sat_{$label})
end
echo "sat_nominal_min_v = $&sat_nominal"

* moved AVDD, read before the ac plot takes over
let avdd_moved = v(avddq) - 0.035
set avdd_moved_s = "$&avdd_moved"

* loop gain at nominal rails
ac dec 40 1 10g
.include lib/loopgain.ctl
echo "phase_margin_deg = $loop_margin"
echo "worst_lag_deg = $loop_worst_lag"
echo "dc_loop_gain = $loop_dc"

* rails moved, by alter rather than alterparam, since ops after a reset
* failed at some crossings where this one converges
alter vavdd dc = $avdd_moved_s
alter vagnd dc = 0.035
op
let tail_sh = v(xcorev.xkrum.tail) - v(agnd)
let ref_sh = v(inv) - v(xcorev.xkrum.tail)
let vds_tail_v = min(tail_sh, $tail_nom_s)
let vds_ref_v = min(ref_sh, $ref_nom_s)
let vds_tail_nom_v = $tail_nom_s
let vds_ref_nom_v = $ref_nom_s
print vds_tail_v vds_ref_v vds_tail_nom_v vds_ref_nom_v
.include lib/saturation.ctl
let sat_worst = sat_m1
foreach label $sat_nmos $sat_pmos
  let sat_value = sat_{$label}
  echo "sat_{$label}_worst_v = $&sat_value"
  let sat_worst = min(sat_worst, sat_value)
end
echo "sat_min_v = $&sat_worst"
.endc
.end
