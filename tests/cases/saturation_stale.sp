ISLET test: saturation worst against a pass that lacks a device
* ------------------------------------------------------------------------------
* saturation_stale.sp : saturation.ctl with an incomplete earlier pass
* ------------------------------------------------------------------------------
* The first pass measures only the NMOS, so the second cannot take the worst
* for the PMOS. ngspice must report an error and no worst may be printed.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

vdn     sh_a_d 0 0.3
vgn     gn 0 0.5
vsn     sh_a_s 0 0
xsh_a   sh_a_d gn sh_a_s sh_a_s sg13_lv_nmos w=4u l=0.13u ng=2

vsp     sh_b_s 0 1.2
vdp     sh_b_d 0 1.0
vgp     gp 0 0.7
xsh_b   sh_b_d gp sh_b_s sh_b_s sg13_lv_pmos w=5u l=1.5u ng=10

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set sat_nmos = ( a )
set sat_pmos = ( )
op
unset sat_before
.include ../../bench/lib/saturation.ctl
set sat_before = $curplot

set sat_pmos = ( b )
reset
op
.include ../../bench/lib/saturation.ctl
let sat_value = sat_b
echo "worst_b = $&sat_value"
.endc
.end
