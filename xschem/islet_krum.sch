v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {------------------------------------------------------------
islet_krum.sch  Krummenacher feedback with leakage compensation
------------------------------------------------------------} -400 -1040 0 0 0.4 0.4 {}
T {bias diode, two 5 nA units for IK = 10 nA
40 um2 units for the tail ratio} -40 70 0 0 0.2 0.2 {}
T {cascode bias diode to avdd
72 um long, so PS keeps its vds} 600 -650 0 0 0.2 0.2 {}
T {5 nA into the cascode
bias diode, in two halves} 600 70 0 0 0.2 0.2 {}
T {diode of the IK/2 source, fed by the
replica tail, 40 um2 for matching} 920 -650 0 0 0.2 0.2 {}
T {IK/2 source gate
decoupled to avdd} 920 -410 0 0 0.2 0.2 {}
T {replica pair device, holds trep
at the tail voltage, so an agnd
step moves both tails alike} 920 -170 0 0 0.2 0.2 {}
T {replica tail, one unit (IK/2) in two halves} 920 70 0 0 0.2 0.2 {}
T {vref-gated pair device
sinks IK/2 from the input
two 0.15 um fingers, 4.8 um2} 1240 -170 0 0 0.2 0.2 {}
T {output-gated pair device, drain is the slow node
narrow fingers: a wide device shifts the
baseline twice as much with leakage} 1560 -170 0 0 0.2 0.2 {}
T {tail IK, two units} 1240 70 0 0 0.2 0.2 {}
T {IK/2 source into the slow node} 1560 -650 0 0 0.2 0.2 {}
T {slow node 1.5 pF to avdd
limits the wind-up of a large hit} 1880 -410 0 0 0.2 0.2 {}
T {source device, IK/2 plus input leakage
narrow and long for low gm
and low shot noise} 2360 -650 0 0 0.2 0.2 {}
T {cascode of PS, n-well on its own source
so the input sees under 1 fF to avdd} 2360 -410 0 0 0.2 0.2 {}
N 20 -50 20 -30 {lab=ikrum}
N 20 30 20 50 {lab=agnd}
N -40 0 -20 0 {lab=ikrum}
N 20 0 120 0 {lab=agnd}
N 340 -50 340 -30 {lab=ikrum}
N 340 30 340 50 {lab=agnd}
N 280 0 300 0 {lab=ikrum}
N 340 0 440 0 {lab=agnd}
N 660 -770 660 -750 {lab=avdd}
N 660 -690 660 -670 {lab=vcp}
N 600 -720 620 -720 {lab=vcp}
N 660 -720 760 -720 {lab=avdd}
N 660 -50 660 -30 {lab=vcp}
N 660 30 660 50 {lab=agnd}
N 600 0 620 0 {lab=ikrum}
N 660 0 760 0 {lab=agnd}
N 980 -770 980 -750 {lab=avdd}
N 980 -690 980 -670 {lab=vkp}
N 920 -720 940 -720 {lab=vkp}
N 980 -720 1080 -720 {lab=avdd}
N 980 -530 980 -510 {lab=vkp}
N 980 -450 980 -430 {lab=avdd}
N 980 -290 980 -270 {lab=vkp}
N 980 -210 980 -190 {lab=trep}
N 920 -240 940 -240 {lab=vref}
N 980 -240 1080 -240 {lab=agnd}
N 980 -50 980 -30 {lab=trep}
N 980 30 980 50 {lab=agnd}
N 920 0 940 0 {lab=ikrum}
N 980 0 1080 0 {lab=agnd}
N 1300 -290 1300 -270 {lab=in}
N 1300 -210 1300 -190 {lab=tail}
N 1240 -240 1260 -240 {lab=vref}
N 1300 -240 1400 -240 {lab=agnd}
N 1620 -290 1620 -270 {lab=slow}
N 1620 -210 1620 -190 {lab=tail}
N 1560 -240 1580 -240 {lab=out}
N 1620 -240 1720 -240 {lab=agnd}
N 1300 -50 1300 -30 {lab=tail}
N 1300 30 1300 50 {lab=agnd}
N 1240 0 1260 0 {lab=ikrum}
N 1300 0 1400 0 {lab=agnd}
N 1620 -50 1620 -30 {lab=tail}
N 1620 30 1620 50 {lab=agnd}
N 1560 0 1580 0 {lab=ikrum}
N 1620 0 1720 0 {lab=agnd}
N 1620 -770 1620 -750 {lab=avdd}
N 1620 -690 1620 -670 {lab=slow}
N 1560 -720 1580 -720 {lab=vkp}
N 1620 -720 1720 -720 {lab=avdd}
N 1940 -530 1940 -510 {lab=slow}
N 1940 -450 1940 -430 {lab=avdd}
N 2420 -770 2420 -750 {lab=avdd}
N 2420 -690 2420 -670 {lab=ycas}
N 2360 -720 2380 -720 {lab=slow}
N 2420 -720 2520 -720 {lab=avdd}
N 2420 -530 2420 -510 {lab=ycas}
N 2420 -450 2420 -430 {lab=in}
N 2360 -480 2380 -480 {lab=vcp}
N 2420 -480 2520 -480 {lab=ycas}
N 660 190 660 210 {lab=vcp}
N 660 270 660 290 {lab=agnd}
N 600 240 620 240 {lab=ikrum}
N 660 240 760 240 {lab=agnd}
N 980 190 980 210 {lab=trep}
N 980 270 980 290 {lab=agnd}
N 920 240 940 240 {lab=ikrum}
N 980 240 1080 240 {lab=agnd}
C {iopin.sym} 3000 -480 0 0 {name=p1 lab=in}
C {ipin.sym} -360 -640 0 0 {name=p2 lab=out}
C {ipin.sym} -360 -600 0 0 {name=p3 lab=vref}
C {ipin.sym} -360 -560 0 0 {name=p4 lab=ikrum}
C {iopin.sym} -360 -520 0 0 {name=p5 lab=avdd}
C {iopin.sym} -360 -480 0 0 {name=p6 lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=K0a
l=20u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=ikrum}
C {lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=agnd}
C {lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=ikrum}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=K0b
l=20u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -50 0 1 {name=l5 sig_type=std_logic lab=ikrum}
C {lab_pin.sym} 340 50 0 1 {name=l6 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=ikrum}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -720 0 0 {name=P3
l=72u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -770 0 1 {name=l9 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 660 -670 0 1 {name=l10 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 600 -720 0 0 {name=l11 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 760 -720 0 1 {name=l12 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=K3a
l=20u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -50 0 1 {name=l13 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 660 50 0 1 {name=l14 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 600 0 0 0 {name=l15 sig_type=std_logic lab=ikrum}
C {lab_pin.sym} 760 0 0 1 {name=l16 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -720 0 0 {name=P0
l=20u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -770 0 1 {name=l17 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 -670 0 1 {name=l18 sig_type=std_logic lab=vkp}
C {lab_pin.sym} 920 -720 0 0 {name=l19 sig_type=std_logic lab=vkp}
C {lab_pin.sym} 1080 -720 0 1 {name=l20 sig_type=std_logic lab=avdd}
C {sg13g2_pr/cap_cmim.sym} 980 -480 0 0 {name=CK
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X}
C {lab_pin.sym} 980 -530 0 1 {name=l21 sig_type=std_logic lab=vkp}
C {lab_pin.sym} 980 -430 0 1 {name=l22 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -240 0 0 {name=KP
l=16u
w=0.3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -290 0 1 {name=l23 sig_type=std_logic lab=vkp}
C {lab_pin.sym} 980 -190 0 1 {name=l24 sig_type=std_logic lab=trep}
C {lab_pin.sym} 920 -240 0 0 {name=l25 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1080 -240 0 1 {name=l26 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=K2a
l=20u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -50 0 1 {name=l27 sig_type=std_logic lab=trep}
C {lab_pin.sym} 980 50 0 1 {name=l28 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 920 0 0 0 {name=l29 sig_type=std_logic lab=ikrum}
C {lab_pin.sym} 1080 0 0 1 {name=l30 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -240 0 0 {name=KR
l=16u
w=0.3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -290 0 1 {name=l31 sig_type=std_logic lab=in}
C {lab_pin.sym} 1300 -190 0 1 {name=l32 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1240 -240 0 0 {name=l33 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1400 -240 0 1 {name=l34 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -240 0 0 {name=KO
l=16u
w=0.3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -290 0 1 {name=l35 sig_type=std_logic lab=slow}
C {lab_pin.sym} 1620 -190 0 1 {name=l36 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1560 -240 0 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 1720 -240 0 1 {name=l38 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=K1a
l=20u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -50 0 1 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1300 50 0 1 {name=l40 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 1240 0 0 0 {name=l41 sig_type=std_logic lab=ikrum}
C {lab_pin.sym} 1400 0 0 1 {name=l42 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=K1b
l=20u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -50 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1620 50 0 1 {name=l44 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 1560 0 0 0 {name=l45 sig_type=std_logic lab=ikrum}
C {lab_pin.sym} 1720 0 0 1 {name=l46 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -720 0 0 {name=P1
l=20u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -770 0 1 {name=l47 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1620 -670 0 1 {name=l48 sig_type=std_logic lab=slow}
C {lab_pin.sym} 1560 -720 0 0 {name=l49 sig_type=std_logic lab=vkp}
C {lab_pin.sym} 1720 -720 0 1 {name=l50 sig_type=std_logic lab=avdd}
C {sg13g2_pr/cap_cmim.sym} 1940 -480 0 0 {name=CS
model=cap_cmim
w=32u
l=32u
m=1
spiceprefix=X}
C {lab_pin.sym} 1940 -530 0 1 {name=l51 sig_type=std_logic lab=slow}
C {lab_pin.sym} 1940 -430 0 1 {name=l52 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -720 0 0 {name=PS
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -770 0 1 {name=l53 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2420 -670 0 1 {name=l54 sig_type=std_logic lab=ycas}
C {lab_pin.sym} 2360 -720 0 0 {name=l55 sig_type=std_logic lab=slow}
C {lab_pin.sym} 2520 -720 0 1 {name=l56 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -480 0 0 {name=PC
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -530 0 1 {name=l57 sig_type=std_logic lab=ycas}
C {lab_pin.sym} 2420 -430 0 1 {name=l58 sig_type=std_logic lab=in}
C {lab_pin.sym} 2360 -480 0 0 {name=l59 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2520 -480 0 1 {name=l60 sig_type=std_logic lab=ycas}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=K3b
l=20u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 190 0 1 {name=l61 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 660 290 0 1 {name=l62 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 600 240 0 0 {name=l63 sig_type=std_logic lab=ikrum}
C {lab_pin.sym} 760 240 0 1 {name=l64 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=K2b
l=20u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 190 0 1 {name=l65 sig_type=std_logic lab=trep}
C {lab_pin.sym} 980 290 0 1 {name=l66 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 920 240 0 0 {name=l67 sig_type=std_logic lab=ikrum}
C {lab_pin.sym} 1080 240 0 1 {name=l68 sig_type=std_logic lab=agnd}
