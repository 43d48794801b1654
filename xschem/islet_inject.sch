v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {--------------------------------------------------------
islet_inject.sch  Test charge injection through a switched MIM capacitor
--------------------------------------------------------} -320 -420 0 0 0.4 0.4 {}
T {Strobe inverter} -40 140 0 0 0.2 0.2 {}
T {Transmission gate to
vcal_hi while inj is low} 310 140 0 0 0.2 0.2 {}
T {Transmission gate to
vcal_lo while inj is high} 610 140 0 0 0.2 0.2 {}
T {Cinj 2.34 fF with its edge term, top plate
on the input, bottom plate switched;
1000 e needs a 68.5 mV step} 930 20 0 0 0.2 0.2 {}
N 20 -250 20 -230 {lab=avdd}
N 20 -170 20 -150 {lab=injb}
N -40 -200 -20 -200 {lab=inj}
N 20 -200 80 -200 {lab=avdd}
N 20 0 20 20 {lab=injb}
N 20 80 20 100 {lab=agnd}
N -40 50 -20 50 {lab=inj}
N 20 50 80 50 {lab=agnd}
N 370 -250 370 -230 {lab=vcal_hi}
N 370 -170 370 -150 {lab=plate}
N 310 -200 330 -200 {lab=inj}
N 370 -200 430 -200 {lab=avdd}
N 370 0 370 20 {lab=plate}
N 370 80 370 100 {lab=vcal_hi}
N 310 50 330 50 {lab=injb}
N 370 50 430 50 {lab=agnd}
N 670 -250 670 -230 {lab=vcal_lo}
N 670 -170 670 -150 {lab=plate}
N 610 -200 630 -200 {lab=injb}
N 670 -200 730 -200 {lab=avdd}
N 670 0 670 20 {lab=plate}
N 670 80 670 100 {lab=vcal_lo}
N 610 50 630 50 {lab=inj}
N 670 50 730 50 {lab=agnd}
N 1000 -130 1000 -110 {lab=in}
N 1000 -50 1000 -30 {lab=plate}
C {ipin.sym} -300 -180 0 0 {name=p1 lab=inj}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=vcal_hi}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=vcal_lo}
C {iopin.sym} 1250 -80 0 0 {name=p4 lab=in}
C {iopin.sym} -300 -20 0 1 {name=p5 lab=avdd}
C {iopin.sym} -300 20 0 1 {name=p6 lab=agnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=IP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -250 0 1 {name=p7 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 -150 0 1 {name=p8 sig_type=std_logic lab=injb}
C {lab_pin.sym} -40 -200 0 0 {name=p9 sig_type=std_logic lab=inj}
C {lab_pin.sym} 80 -200 0 1 {name=p10 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=IN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 0 0 1 {name=p11 sig_type=std_logic lab=injb}
C {lab_pin.sym} 20 100 0 1 {name=p12 sig_type=std_logic lab=agnd}
C {lab_pin.sym} -40 50 0 0 {name=p13 sig_type=std_logic lab=inj}
C {lab_pin.sym} 80 50 0 1 {name=p14 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -200 0 0 {name=THP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 -250 0 1 {name=p15 sig_type=std_logic lab=vcal_hi}
C {lab_pin.sym} 370 -150 0 1 {name=p16 sig_type=std_logic lab=plate}
C {lab_pin.sym} 310 -200 0 0 {name=p17 sig_type=std_logic lab=inj}
C {lab_pin.sym} 430 -200 0 1 {name=p18 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 50 0 0 {name=THN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 370 0 0 1 {name=p19 sig_type=std_logic lab=plate}
C {lab_pin.sym} 370 100 0 1 {name=p20 sig_type=std_logic lab=vcal_hi}
C {lab_pin.sym} 310 50 0 0 {name=p21 sig_type=std_logic lab=injb}
C {lab_pin.sym} 430 50 0 1 {name=p22 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -200 0 0 {name=TLP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 670 -250 0 1 {name=p23 sig_type=std_logic lab=vcal_lo}
C {lab_pin.sym} 670 -150 0 1 {name=p24 sig_type=std_logic lab=plate}
C {lab_pin.sym} 610 -200 0 0 {name=p25 sig_type=std_logic lab=injb}
C {lab_pin.sym} 730 -200 0 1 {name=p26 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 50 0 0 {name=TLN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 670 0 0 1 {name=p27 sig_type=std_logic lab=plate}
C {lab_pin.sym} 670 100 0 1 {name=p28 sig_type=std_logic lab=vcal_lo}
C {lab_pin.sym} 610 50 0 0 {name=p29 sig_type=std_logic lab=inj}
C {lab_pin.sym} 730 50 0 1 {name=p30 sig_type=std_logic lab=agnd}
C {sg13g2_pr/cap_cmim.sym} 1000 -80 0 0 {name=CI
model=cap_cmim
w=1.2u
l=1.2u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -130 0 1 {name=p31 sig_type=std_logic lab=in}
C {lab_pin.sym} 1000 -30 0 1 {name=p32 sig_type=std_logic lab=plate}
