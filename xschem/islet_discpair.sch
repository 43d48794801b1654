v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {------------------------------------------------------------
islet_discpair.sch  discriminator input pair with tail bias
------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
T {bias diode
0.25 uA from the bench} -40 70 0 0 0.2 0.2 {}
T {tail 2.5 uA, 1:10 to DD
five 2 um fingers} 440 70 0 0 0.2 0.2 {}
T {input pair, 12 um2 each for matching
wide, so the tail keeps its vds} 280 -170 0 0 0.2 0.2 {}
N 20 -50 20 -30 {lab=idisc}
N 20 30 20 50 {lab=agnd}
N -40 0 -20 0 {lab=idisc}
N 20 0 120 0 {lab=agnd}
N 500 -50 500 -30 {lab=dt}
N 500 30 500 50 {lab=agnd}
N 440 0 460 0 {lab=idisc}
N 500 0 600 0 {lab=agnd}
N 340 -290 340 -270 {lab=dp}
N 340 -210 340 -190 {lab=dt}
N 280 -240 300 -240 {lab=out}
N 340 -240 440 -240 {lab=agnd}
N 660 -290 660 -270 {lab=dn}
N 660 -210 660 -190 {lab=dt}
N 600 -240 620 -240 {lab=vth}
N 660 -240 760 -240 {lab=agnd}
C {ipin.sym} -360 -400 0 0 {name=p1 lab=out}
C {ipin.sym} -360 -360 0 0 {name=p2 lab=vth}
C {opin.sym} 1120 -400 0 0 {name=p3 lab=dp}
C {opin.sym} 1120 -360 0 0 {name=p4 lab=dn}
C {ipin.sym} -360 -320 0 0 {name=p5 lab=idisc}
C {iopin.sym} -360 -280 0 0 {name=p6 lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=DD
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=idisc}
C {lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=agnd}
C {lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=idisc}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=DT
l=2u
w=10u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -50 0 1 {name=l5 sig_type=std_logic lab=dt}
C {lab_pin.sym} 500 50 0 1 {name=l6 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 440 0 0 0 {name=l7 sig_type=std_logic lab=idisc}
C {lab_pin.sym} 600 0 0 1 {name=l8 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -240 0 0 {name=D1
l=1u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -290 0 1 {name=l9 sig_type=std_logic lab=dp}
C {lab_pin.sym} 340 -190 0 1 {name=l10 sig_type=std_logic lab=dt}
C {lab_pin.sym} 280 -240 0 0 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 440 -240 0 1 {name=l12 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -240 0 0 {name=D2
l=1u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -290 0 1 {name=l13 sig_type=std_logic lab=dn}
C {lab_pin.sym} 660 -190 0 1 {name=l14 sig_type=std_logic lab=dt}
C {lab_pin.sym} 600 -240 0 0 {name=l15 sig_type=std_logic lab=vth}
C {lab_pin.sym} 760 -240 0 1 {name=l16 sig_type=std_logic lab=agnd}
