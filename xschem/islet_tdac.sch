v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {--------------------------------------------------------
islet_tdac.sch  Four-bit threshold trim DAC steering into the pair
--------------------------------------------------------} -320 -720 0 0 0.4 0.4 {}
T {Reference diode, one unit
from the bench} -60 390 0 0 0.2 0.2 {}
T {Complement of each code bit} 240 -580 0 0 0.2 0.2 {}
T {A set bit sinks its current from dn, which raises the threshold.
Steering keeps the total constant} 240 100 0 0 0.2 0.2 {}
T {Binary weights 1-2-4-8 as repeated unit devices,
one mismatch draw each} 240 420 0 0 0.2 0.2 {}
N 20 250 20 270 {lab=itdac}
N 20 330 20 350 {lab=agnd}
N -40 300 -20 300 {lab=itdac}
N 20 300 80 300 {lab=agnd}
N 320 -500 320 -480 {lab=avdd}
N 320 -420 320 -400 {lab=c0}
N 260 -450 280 -450 {lab=b0}
N 320 -450 380 -450 {lab=avdd}
N 320 -300 320 -280 {lab=c0}
N 320 -220 320 -200 {lab=agnd}
N 260 -250 280 -250 {lab=b0}
N 320 -250 380 -250 {lab=agnd}
N 320 -50 320 -30 {lab=dn}
N 320 30 320 50 {lab=s0}
N 260 0 280 0 {lab=b0}
N 320 0 380 0 {lab=agnd}
N 580 -50 580 -30 {lab=dp}
N 580 30 580 50 {lab=s0}
N 520 0 540 0 {lab=c0}
N 580 0 640 0 {lab=agnd}
N 320 250 320 270 {lab=s0}
N 320 330 320 350 {lab=agnd}
N 260 300 280 300 {lab=itdac}
N 320 300 380 300 {lab=agnd}
N 940 -500 940 -480 {lab=avdd}
N 940 -420 940 -400 {lab=c1}
N 880 -450 900 -450 {lab=b1}
N 940 -450 1000 -450 {lab=avdd}
N 940 -300 940 -280 {lab=c1}
N 940 -220 940 -200 {lab=agnd}
N 880 -250 900 -250 {lab=b1}
N 940 -250 1000 -250 {lab=agnd}
N 940 -50 940 -30 {lab=dn}
N 940 30 940 50 {lab=s1}
N 880 0 900 0 {lab=b1}
N 940 0 1000 0 {lab=agnd}
N 1200 -50 1200 -30 {lab=dp}
N 1200 30 1200 50 {lab=s1}
N 1140 0 1160 0 {lab=c1}
N 1200 0 1260 0 {lab=agnd}
N 940 250 940 270 {lab=s1}
N 940 330 940 350 {lab=agnd}
N 880 300 900 300 {lab=itdac}
N 940 300 1000 300 {lab=agnd}
N 1200 250 1200 270 {lab=s1}
N 1200 330 1200 350 {lab=agnd}
N 1140 300 1160 300 {lab=itdac}
N 1200 300 1260 300 {lab=agnd}
N 1560 -500 1560 -480 {lab=avdd}
N 1560 -420 1560 -400 {lab=c2}
N 1500 -450 1520 -450 {lab=b2}
N 1560 -450 1620 -450 {lab=avdd}
N 1560 -300 1560 -280 {lab=c2}
N 1560 -220 1560 -200 {lab=agnd}
N 1500 -250 1520 -250 {lab=b2}
N 1560 -250 1620 -250 {lab=agnd}
N 1560 -50 1560 -30 {lab=dn}
N 1560 30 1560 50 {lab=s2}
N 1500 0 1520 0 {lab=b2}
N 1560 0 1620 0 {lab=agnd}
N 1820 -50 1820 -30 {lab=dp}
N 1820 30 1820 50 {lab=s2}
N 1760 0 1780 0 {lab=c2}
N 1820 0 1880 0 {lab=agnd}
N 1560 250 1560 270 {lab=s2}
N 1560 330 1560 350 {lab=agnd}
N 1500 300 1520 300 {lab=itdac}
N 1560 300 1620 300 {lab=agnd}
N 1820 250 1820 270 {lab=s2}
N 1820 330 1820 350 {lab=agnd}
N 1760 300 1780 300 {lab=itdac}
N 1820 300 1880 300 {lab=agnd}
N 1560 450 1560 470 {lab=s2}
N 1560 530 1560 550 {lab=agnd}
N 1500 500 1520 500 {lab=itdac}
N 1560 500 1620 500 {lab=agnd}
N 1820 450 1820 470 {lab=s2}
N 1820 530 1820 550 {lab=agnd}
N 1760 500 1780 500 {lab=itdac}
N 1820 500 1880 500 {lab=agnd}
N 2180 -500 2180 -480 {lab=avdd}
N 2180 -420 2180 -400 {lab=c3}
N 2120 -450 2140 -450 {lab=b3}
N 2180 -450 2240 -450 {lab=avdd}
N 2180 -300 2180 -280 {lab=c3}
N 2180 -220 2180 -200 {lab=agnd}
N 2120 -250 2140 -250 {lab=b3}
N 2180 -250 2240 -250 {lab=agnd}
N 2180 -50 2180 -30 {lab=dn}
N 2180 30 2180 50 {lab=s3}
N 2120 0 2140 0 {lab=b3}
N 2180 0 2240 0 {lab=agnd}
N 2440 -50 2440 -30 {lab=dp}
N 2440 30 2440 50 {lab=s3}
N 2380 0 2400 0 {lab=c3}
N 2440 0 2500 0 {lab=agnd}
N 2180 250 2180 270 {lab=s3}
N 2180 330 2180 350 {lab=agnd}
N 2120 300 2140 300 {lab=itdac}
N 2180 300 2240 300 {lab=agnd}
N 2440 250 2440 270 {lab=s3}
N 2440 330 2440 350 {lab=agnd}
N 2380 300 2400 300 {lab=itdac}
N 2440 300 2500 300 {lab=agnd}
N 2700 250 2700 270 {lab=s3}
N 2700 330 2700 350 {lab=agnd}
N 2640 300 2660 300 {lab=itdac}
N 2700 300 2760 300 {lab=agnd}
N 2960 250 2960 270 {lab=s3}
N 2960 330 2960 350 {lab=agnd}
N 2900 300 2920 300 {lab=itdac}
N 2960 300 3020 300 {lab=agnd}
N 2180 450 2180 470 {lab=s3}
N 2180 530 2180 550 {lab=agnd}
N 2120 500 2140 500 {lab=itdac}
N 2180 500 2240 500 {lab=agnd}
N 2440 450 2440 470 {lab=s3}
N 2440 530 2440 550 {lab=agnd}
N 2380 500 2400 500 {lab=itdac}
N 2440 500 2500 500 {lab=agnd}
N 2700 450 2700 470 {lab=s3}
N 2700 530 2700 550 {lab=agnd}
N 2640 500 2660 500 {lab=itdac}
N 2700 500 2760 500 {lab=agnd}
N 2960 450 2960 470 {lab=s3}
N 2960 530 2960 550 {lab=agnd}
N 2900 500 2920 500 {lab=itdac}
N 2960 500 3020 500 {lab=agnd}
C {ipin.sym} -300 -460 0 0 {name=p1 lab=b0}
C {ipin.sym} -300 -420 0 0 {name=p2 lab=b1}
C {ipin.sym} -300 -380 0 0 {name=p3 lab=b2}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=b3}
C {iopin.sym} 3150 -20 0 0 {name=p5 lab=dp}
C {iopin.sym} 3150 20 0 0 {name=p6 lab=dn}
C {ipin.sym} -300 -260 0 0 {name=p7 lab=itdac}
C {iopin.sym} -300 -200 0 1 {name=p8 lab=avdd}
C {iopin.sym} -300 -160 0 1 {name=p9 lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=R0
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 250 0 1 {name=p10 sig_type=std_logic lab=itdac}
C {lab_pin.sym} 20 350 0 1 {name=p11 sig_type=std_logic lab=agnd}
C {lab_pin.sym} -40 300 0 0 {name=p12 sig_type=std_logic lab=itdac}
C {lab_pin.sym} 80 300 0 1 {name=p13 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=I0P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -500 0 1 {name=p14 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 320 -400 0 1 {name=p15 sig_type=std_logic lab=c0}
C {lab_pin.sym} 260 -450 0 0 {name=p16 sig_type=std_logic lab=b0}
C {lab_pin.sym} 380 -450 0 1 {name=p17 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=I0N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -300 0 1 {name=p18 sig_type=std_logic lab=c0}
C {lab_pin.sym} 320 -200 0 1 {name=p19 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 260 -250 0 0 {name=p20 sig_type=std_logic lab=b0}
C {lab_pin.sym} 380 -250 0 1 {name=p21 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=S0H
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -50 0 1 {name=p22 sig_type=std_logic lab=dn}
C {lab_pin.sym} 320 50 0 1 {name=p23 sig_type=std_logic lab=s0}
C {lab_pin.sym} 260 0 0 0 {name=p24 sig_type=std_logic lab=b0}
C {lab_pin.sym} 380 0 0 1 {name=p25 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=S0L
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -50 0 1 {name=p26 sig_type=std_logic lab=dp}
C {lab_pin.sym} 580 50 0 1 {name=p27 sig_type=std_logic lab=s0}
C {lab_pin.sym} 520 0 0 0 {name=p28 sig_type=std_logic lab=c0}
C {lab_pin.sym} 640 0 0 1 {name=p29 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=U0
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 250 0 1 {name=p30 sig_type=std_logic lab=s0}
C {lab_pin.sym} 320 350 0 1 {name=p31 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 260 300 0 0 {name=p32 sig_type=std_logic lab=itdac}
C {lab_pin.sym} 380 300 0 1 {name=p33 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -450 0 0 {name=I1P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 -500 0 1 {name=p34 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 940 -400 0 1 {name=p35 sig_type=std_logic lab=c1}
C {lab_pin.sym} 880 -450 0 0 {name=p36 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1000 -450 0 1 {name=p37 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -250 0 0 {name=I1N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 -300 0 1 {name=p38 sig_type=std_logic lab=c1}
C {lab_pin.sym} 940 -200 0 1 {name=p39 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 880 -250 0 0 {name=p40 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1000 -250 0 1 {name=p41 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=S1H
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 -50 0 1 {name=p42 sig_type=std_logic lab=dn}
C {lab_pin.sym} 940 50 0 1 {name=p43 sig_type=std_logic lab=s1}
C {lab_pin.sym} 880 0 0 0 {name=p44 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1000 0 0 1 {name=p45 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 0 0 0 {name=S1L
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1200 -50 0 1 {name=p46 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1200 50 0 1 {name=p47 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1140 0 0 0 {name=p48 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1260 0 0 1 {name=p49 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 300 0 0 {name=U1a
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 250 0 1 {name=p50 sig_type=std_logic lab=s1}
C {lab_pin.sym} 940 350 0 1 {name=p51 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 880 300 0 0 {name=p52 sig_type=std_logic lab=itdac}
C {lab_pin.sym} 1000 300 0 1 {name=p53 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 300 0 0 {name=U1b
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1200 250 0 1 {name=p54 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1200 350 0 1 {name=p55 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 1140 300 0 0 {name=p56 sig_type=std_logic lab=itdac}
C {lab_pin.sym} 1260 300 0 1 {name=p57 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -450 0 0 {name=I2P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1560 -500 0 1 {name=p58 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1560 -400 0 1 {name=p59 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1500 -450 0 0 {name=p60 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1620 -450 0 1 {name=p61 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -250 0 0 {name=I2N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1560 -300 0 1 {name=p62 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1560 -200 0 1 {name=p63 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 1500 -250 0 0 {name=p64 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1620 -250 0 1 {name=p65 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 0 0 0 {name=S2H
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1560 -50 0 1 {name=p66 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1560 50 0 1 {name=p67 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1500 0 0 0 {name=p68 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1620 0 0 1 {name=p69 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=S2L
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -50 0 1 {name=p70 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1820 50 0 1 {name=p71 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1760 0 0 0 {name=p72 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1880 0 0 1 {name=p73 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 300 0 0 {name=U2a
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1560 250 0 1 {name=p74 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1560 350 0 1 {name=p75 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 1500 300 0 0 {name=p76 sig_type=std_logic lab=itdac}
C {lab_pin.sym} 1620 300 0 1 {name=p77 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=U2b
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 250 0 1 {name=p78 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1820 350 0 1 {name=p79 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 1760 300 0 0 {name=p80 sig_type=std_logic lab=itdac}
C {lab_pin.sym} 1880 300 0 1 {name=p81 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 500 0 0 {name=U2c
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1560 450 0 1 {name=p82 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1560 550 0 1 {name=p83 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 1500 500 0 0 {name=p84 sig_type=std_logic lab=itdac}
C {lab_pin.sym} 1620 500 0 1 {name=p85 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=U2d
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 450 0 1 {name=p86 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1820 550 0 1 {name=p87 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 1760 500 0 0 {name=p88 sig_type=std_logic lab=itdac}
C {lab_pin.sym} 1880 500 0 1 {name=p89 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -450 0 0 {name=I3P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 -500 0 1 {name=p90 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2180 -400 0 1 {name=p91 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2120 -450 0 0 {name=p92 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2240 -450 0 1 {name=p93 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -250 0 0 {name=I3N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 -300 0 1 {name=p94 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2180 -200 0 1 {name=p95 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 2120 -250 0 0 {name=p96 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2240 -250 0 1 {name=p97 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=S3H
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 -50 0 1 {name=p98 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2180 50 0 1 {name=p99 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2120 0 0 0 {name=p100 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2240 0 0 1 {name=p101 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 0 0 0 {name=S3L
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2440 -50 0 1 {name=p102 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2440 50 0 1 {name=p103 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2380 0 0 0 {name=p104 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2500 0 0 1 {name=p105 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 300 0 0 {name=U3a
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 250 0 1 {name=p106 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2180 350 0 1 {name=p107 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 2120 300 0 0 {name=p108 sig_type=std_logic lab=itdac}
C {lab_pin.sym} 2240 300 0 1 {name=p109 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 300 0 0 {name=U3b
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2440 250 0 1 {name=p110 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2440 350 0 1 {name=p111 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 2380 300 0 0 {name=p112 sig_type=std_logic lab=itdac}
C {lab_pin.sym} 2500 300 0 1 {name=p113 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 300 0 0 {name=U3c
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2700 250 0 1 {name=p114 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2700 350 0 1 {name=p115 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 2640 300 0 0 {name=p116 sig_type=std_logic lab=itdac}
C {lab_pin.sym} 2760 300 0 1 {name=p117 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 300 0 0 {name=U3d
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2960 250 0 1 {name=p118 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2960 350 0 1 {name=p119 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 2900 300 0 0 {name=p120 sig_type=std_logic lab=itdac}
C {lab_pin.sym} 3020 300 0 1 {name=p121 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 500 0 0 {name=U3e
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 450 0 1 {name=p122 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2180 550 0 1 {name=p123 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 2120 500 0 0 {name=p124 sig_type=std_logic lab=itdac}
C {lab_pin.sym} 2240 500 0 1 {name=p125 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 500 0 0 {name=U3f
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2440 450 0 1 {name=p126 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2440 550 0 1 {name=p127 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 2380 500 0 0 {name=p128 sig_type=std_logic lab=itdac}
C {lab_pin.sym} 2500 500 0 1 {name=p129 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 500 0 0 {name=U3g
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2700 450 0 1 {name=p130 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2700 550 0 1 {name=p131 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 2640 500 0 0 {name=p132 sig_type=std_logic lab=itdac}
C {lab_pin.sym} 2760 500 0 1 {name=p133 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 500 0 0 {name=U3h
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2960 450 0 1 {name=p134 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2960 550 0 1 {name=p135 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 2900 500 0 0 {name=p136 sig_type=std_logic lab=itdac}
C {lab_pin.sym} 3020 500 0 1 {name=p137 sig_type=std_logic lab=agnd}
