ISLET test: saturation margins of an NMOS and a PMOS over two passes
* ------------------------------------------------------------------------------
* saturation_two_passes.sp : known answers and both orders for saturation.ctl
* ------------------------------------------------------------------------------
* At tt and 27 C the kit gives vds - vdss = 0.1547 V for the NMOS at vds 0.3 V
* and 0.0548 V at 0.2 V, and 0.0245 V for the PMOS at vsd 0.2 V and 0.1245 V
* at 0.3 V (the model's own vsat). The first pass puts the NMOS high and the
* PMOS low, the second the other way, so each worst comes from another pass.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vds_n=0.3 vsd_p=0.2

vdn     sh_a_d 0 {vds_n}
vgn     gn 0 0.5
vsn     sh_a_s 0 0
xsh_a   sh_a_d gn sh_a_s sh_a_s sg13_lv_nmos w=4u l=0.13u ng=2

vsp     sh_b_s 0 1.2
vdp     sh_b_d 0 {1.2 - vsd_p}
vgp     gp 0 0.7
xsh_b   sh_b_d gp sh_b_s sh_b_s sg13_lv_pmos w=5u l=1.5u ng=10

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set sat_nmos = ( a )
set sat_pmos = ( b )

op
unset sat_before
.include ../../bench/lib/saturation.ctl
echo "first_a = $&sat_a"
echo "first_b = $&sat_b"
set sat_before = $curplot

alterparam vds_n = 0.2
alterparam vsd_p = 0.3
reset
op
.include ../../bench/lib/saturation.ctl
echo "worst_a = $&sat_a"
echo "worst_b = $&sat_b"
.endc
.end
