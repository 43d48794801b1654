ISLET test: saturation margin of a label without a shadow
* ------------------------------------------------------------------------------
* saturation_missing.sp : saturation.ctl with a missing device
* ------------------------------------------------------------------------------
* Label c has no shadow device, so ngspice must report an error and no
* margin may be printed for it.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

vdn     sh_a_d 0 0.3
vgn     gn 0 0.5
vsn     sh_a_s 0 0
xsh_a   sh_a_d gn sh_a_s sh_a_s sg13_lv_nmos w=4u l=0.13u ng=2

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set sat_nmos = ( a c )
set sat_pmos = ( )
op
unset sat_before
.include ../../bench/lib/saturation.ctl
let sat_value = sat_c
echo "sat_c_v = $&sat_value"
.endc
.end
