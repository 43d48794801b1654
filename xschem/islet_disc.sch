v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {--------------------------------------------------------
islet_disc.sch  Discriminator load, gain stage, hysteresis and output
--------------------------------------------------------} -320 -520 0 0 0.4 0.4 {}
T {Bias diode, 0.1 uA
from the bench} -60 240 0 0 0.2 0.2 {}
T {Mirror load, 2 um2 each for matching} 260 -380 0 0 0.2 0.2 {}
T {Hysteresis steering. While hit is high
the current leaves dp, which lowers
the return level} 760 -70 0 0 0.2 0.2 {}
T {Hysteresis current, half a unit
(double L), about 50 nA for 300 e} 370 240 0 0 0.2 0.2 {}
T {Gain stage at the load current density,
so it trips when the pair is balanced} 1130 -380 0 0 0.2 0.2 {}
T {Gain stage sink, 0.4 uA as four units} 1100 240 0 0 0.2 0.2 {}
T {Output inverter,
about 10 fF of pixel logic} 1840 240 0 0 0.2 0.2 {}
T {Minimum inverter
for hitb} 2100 240 0 0 0.2 0.2 {}
N 20 100 20 120 {lab=idisc2}
N 20 180 20 200 {lab=agnd}
N -40 150 -20 150 {lab=idisc2}
N 20 150 80 150 {lab=agnd}
N 320 -300 320 -280 {lab=avdd}
N 320 -220 320 -200 {lab=dp}
N 260 -250 280 -250 {lab=dp}
N 320 -250 380 -250 {lab=avdd}
N 580 -300 580 -280 {lab=avdd}
N 580 -220 580 -200 {lab=dn}
N 520 -250 540 -250 {lab=dp}
N 580 -250 640 -250 {lab=avdd}
N 320 -100 320 -80 {lab=dp}
N 320 -20 320 0 {lab=hs}
N 260 -50 280 -50 {lab=hit}
N 320 -50 380 -50 {lab=agnd}
N 580 -100 580 -80 {lab=dn}
N 580 -20 580 0 {lab=hs}
N 520 -50 540 -50 {lab=hitb}
N 580 -50 640 -50 {lab=agnd}
N 450 100 450 120 {lab=hs}
N 450 180 450 200 {lab=agnd}
N 390 150 410 150 {lab=idisc2}
N 450 150 510 150 {lab=agnd}
N 1250 -300 1250 -280 {lab=avdd}
N 1250 -220 1250 -200 {lab=o2}
N 1190 -250 1210 -250 {lab=dn}
N 1250 -250 1310 -250 {lab=avdd}
N 860 100 860 120 {lab=o2}
N 860 180 860 200 {lab=agnd}
N 800 150 820 150 {lab=idisc2}
N 860 150 920 150 {lab=agnd}
N 1120 100 1120 120 {lab=o2}
N 1120 180 1120 200 {lab=agnd}
N 1060 150 1080 150 {lab=idisc2}
N 1120 150 1180 150 {lab=agnd}
N 1380 100 1380 120 {lab=o2}
N 1380 180 1380 200 {lab=agnd}
N 1320 150 1340 150 {lab=idisc2}
N 1380 150 1440 150 {lab=agnd}
N 1640 100 1640 120 {lab=o2}
N 1640 180 1640 200 {lab=agnd}
N 1580 150 1600 150 {lab=idisc2}
N 1640 150 1700 150 {lab=agnd}
N 1920 -300 1920 -280 {lab=avdd}
N 1920 -220 1920 -200 {lab=hit}
N 1860 -250 1880 -250 {lab=o2}
N 1920 -250 1980 -250 {lab=avdd}
N 1920 100 1920 120 {lab=hit}
N 1920 180 1920 200 {lab=agnd}
N 1860 150 1880 150 {lab=o2}
N 1920 150 1980 150 {lab=agnd}
N 2180 -300 2180 -280 {lab=avdd}
N 2180 -220 2180 -200 {lab=hitb}
N 2120 -250 2140 -250 {lab=hit}
N 2180 -250 2240 -250 {lab=avdd}
N 2180 100 2180 120 {lab=hitb}
N 2180 180 2180 200 {lab=agnd}
N 2120 150 2140 150 {lab=hit}
N 2180 150 2240 150 {lab=agnd}
C {iopin.sym} -300 -280 0 1 {name=p1 lab=dp}
C {iopin.sym} -300 -240 0 1 {name=p2 lab=dn}
C {opin.sym} 2450 -50 0 0 {name=p3 lab=hit}
C {ipin.sym} -300 -160 0 0 {name=p4 lab=idisc2}
C {iopin.sym} -300 -100 0 1 {name=p5 lab=avdd}
C {iopin.sym} -300 -60 0 1 {name=p6 lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=N0
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 100 0 1 {name=p7 sig_type=std_logic lab=idisc2}
C {lab_pin.sym} 20 200 0 1 {name=p8 sig_type=std_logic lab=agnd}
C {lab_pin.sym} -40 150 0 0 {name=p9 sig_type=std_logic lab=idisc2}
C {lab_pin.sym} 80 150 0 1 {name=p10 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=L1
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -300 0 1 {name=p11 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 320 -200 0 1 {name=p12 sig_type=std_logic lab=dp}
C {lab_pin.sym} 260 -250 0 0 {name=p13 sig_type=std_logic lab=dp}
C {lab_pin.sym} 380 -250 0 1 {name=p14 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -250 0 0 {name=L2
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -300 0 1 {name=p15 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 580 -200 0 1 {name=p16 sig_type=std_logic lab=dn}
C {lab_pin.sym} 520 -250 0 0 {name=p17 sig_type=std_logic lab=dp}
C {lab_pin.sym} 640 -250 0 1 {name=p18 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -50 0 0 {name=H1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -100 0 1 {name=p19 sig_type=std_logic lab=dp}
C {lab_pin.sym} 320 0 0 1 {name=p20 sig_type=std_logic lab=hs}
C {lab_pin.sym} 260 -50 0 0 {name=p21 sig_type=std_logic lab=hit}
C {lab_pin.sym} 380 -50 0 1 {name=p22 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -50 0 0 {name=H2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -100 0 1 {name=p23 sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 0 0 1 {name=p24 sig_type=std_logic lab=hs}
C {lab_pin.sym} 520 -50 0 0 {name=p25 sig_type=std_logic lab=hitb}
C {lab_pin.sym} 640 -50 0 1 {name=p26 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 150 0 0 {name=H0
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 450 100 0 1 {name=p27 sig_type=std_logic lab=hs}
C {lab_pin.sym} 450 200 0 1 {name=p28 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 390 150 0 0 {name=p29 sig_type=std_logic lab=idisc2}
C {lab_pin.sym} 510 150 0 1 {name=p30 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 -250 0 0 {name=S1
l=2u
w=0.32u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1250 -300 0 1 {name=p31 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1250 -200 0 1 {name=p32 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1190 -250 0 0 {name=p33 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1310 -250 0 1 {name=p34 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 150 0 0 {name=N1
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 100 0 1 {name=p35 sig_type=std_logic lab=o2}
C {lab_pin.sym} 860 200 0 1 {name=p36 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 800 150 0 0 {name=p37 sig_type=std_logic lab=idisc2}
C {lab_pin.sym} 920 150 0 1 {name=p38 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=N2
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 100 0 1 {name=p39 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1120 200 0 1 {name=p40 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 1060 150 0 0 {name=p41 sig_type=std_logic lab=idisc2}
C {lab_pin.sym} 1180 150 0 1 {name=p42 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 150 0 0 {name=N3
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 100 0 1 {name=p43 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1380 200 0 1 {name=p44 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 1320 150 0 0 {name=p45 sig_type=std_logic lab=idisc2}
C {lab_pin.sym} 1440 150 0 1 {name=p46 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 150 0 0 {name=N4
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1640 100 0 1 {name=p47 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1640 200 0 1 {name=p48 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 1580 150 0 0 {name=p49 sig_type=std_logic lab=idisc2}
C {lab_pin.sym} 1700 150 0 1 {name=p50 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -250 0 0 {name=I1P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -300 0 1 {name=p51 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1920 -200 0 1 {name=p52 sig_type=std_logic lab=hit}
C {lab_pin.sym} 1860 -250 0 0 {name=p53 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1980 -250 0 1 {name=p54 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 150 0 0 {name=I1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 100 0 1 {name=p55 sig_type=std_logic lab=hit}
C {lab_pin.sym} 1920 200 0 1 {name=p56 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 1860 150 0 0 {name=p57 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1980 150 0 1 {name=p58 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -250 0 0 {name=I2P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 -300 0 1 {name=p59 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2180 -200 0 1 {name=p60 sig_type=std_logic lab=hitb}
C {lab_pin.sym} 2120 -250 0 0 {name=p61 sig_type=std_logic lab=hit}
C {lab_pin.sym} 2240 -250 0 1 {name=p62 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 150 0 0 {name=I2N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 100 0 1 {name=p63 sig_type=std_logic lab=hitb}
C {lab_pin.sym} 2180 200 0 1 {name=p64 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 2120 150 0 0 {name=p65 sig_type=std_logic lab=hit}
C {lab_pin.sym} 2240 150 0 1 {name=p66 sig_type=std_logic lab=agnd}
