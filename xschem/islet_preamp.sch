v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {------------------------------------------------------------
islet_preamp.sch  cascoded charge preamplifier, 5 fF feedback
------------------------------------------------------------} -400 -960 0 0 0.4 0.4 {}
T {load reference diode
0.8 uA from the bench} -40 -570 0 0 0.2 0.2 {}
T {MOS resistor, about 8 Mohm
with CP, reference pole near 100 kHz} 280 -570 0 0 0.2 0.2 {}
T {0.2 pF load gate decoupling to avdd
never to agnd, so ripple leaves
the load current alone} 280 -250 0 0 0.2 0.2 {}
T {cascode bias diode, 0.245 uA falling as 1/T
strong inversion holds x 29 to 37 mV
over M1 vdss at every corner} -40 -10 0 0 0.2 0.2 {}
T {load, 10 fingers of M4 for 1:10
L = 3 um halves its gm and noise} 680 -570 0 0 0.2 0.2 {}
T {cascode, long L for output resistance
48 um wide for a low vdss at ff hot} 680 -290 0 0 0.2 0.2 {}
T {input device, 8 uA, 0.9 um fingers
minimum L and narrow fingers lift the
input node for the Krummenacher stack} 680 -10 0 0 0.2 0.2 {}
T {Cf 5 fF for 200 mV/fC
fb is joined to out in the channel
and opened only to break the loop} 1140 -250 0 0 0.2 0.2 {}
N 20 -690 20 -670 {lab=avdd}
N 20 -610 20 -590 {lab=ipa}
N -40 -640 -20 -640 {lab=ipa}
N 20 -640 120 -640 {lab=avdd}
N 340 -690 340 -670 {lab=vpf}
N 340 -610 340 -590 {lab=ipa}
N 280 -640 300 -640 {lab=agnd}
N 340 -640 440 -640 {lab=avdd}
N 340 -370 340 -350 {lab=vpf}
N 340 -290 340 -270 {lab=avdd}
N 20 -130 20 -110 {lab=icas}
N 20 -50 20 -30 {lab=agnd}
N -40 -80 -20 -80 {lab=icas}
N 20 -80 120 -80 {lab=agnd}
N 740 -690 740 -670 {lab=avdd}
N 740 -610 740 -590 {lab=out}
N 680 -640 700 -640 {lab=vpf}
N 740 -640 840 -640 {lab=avdd}
N 740 -410 740 -390 {lab=out}
N 740 -330 740 -310 {lab=x}
N 680 -360 700 -360 {lab=icas}
N 740 -360 840 -360 {lab=agnd}
N 740 -130 740 -110 {lab=x}
N 740 -50 740 -30 {lab=agnd}
N 680 -80 700 -80 {lab=in}
N 740 -80 840 -80 {lab=agnd}
N 1200 -370 1200 -350 {lab=in}
N 1200 -290 1200 -270 {lab=fb}
C {ipin.sym} -360 -560 0 0 {name=p1 lab=in}
C {opin.sym} 1440 -320 0 0 {name=p2 lab=out}
C {iopin.sym} 1440 -280 0 0 {name=p7 lab=fb}
C {ipin.sym} -360 -520 0 0 {name=p3 lab=ipa}
C {ipin.sym} -360 -480 0 0 {name=p4 lab=icas}
C {iopin.sym} -360 -440 0 0 {name=p5 lab=avdd}
C {iopin.sym} -360 -400 0 0 {name=p6 lab=agnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=M4
l=3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -690 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 -590 0 1 {name=l2 sig_type=std_logic lab=ipa}
C {lab_pin.sym} -40 -640 0 0 {name=l3 sig_type=std_logic lab=ipa}
C {lab_pin.sym} 120 -640 0 1 {name=l4 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -640 0 0 {name=MR
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -690 0 1 {name=l5 sig_type=std_logic lab=vpf}
C {lab_pin.sym} 340 -590 0 1 {name=l6 sig_type=std_logic lab=ipa}
C {lab_pin.sym} 280 -640 0 0 {name=l7 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 440 -640 0 1 {name=l8 sig_type=std_logic lab=avdd}
C {sg13g2_pr/cap_cmim.sym} 340 -320 0 0 {name=CP
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 340 -370 0 1 {name=l9 sig_type=std_logic lab=vpf}
C {lab_pin.sym} 340 -270 0 1 {name=l10 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M5
l=48u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l11 sig_type=std_logic lab=icas}
C {lab_pin.sym} 20 -30 0 1 {name=l12 sig_type=std_logic lab=agnd}
C {lab_pin.sym} -40 -80 0 0 {name=l13 sig_type=std_logic lab=icas}
C {lab_pin.sym} 120 -80 0 1 {name=l14 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -640 0 0 {name=M3
l=3u
w=5u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 -690 0 1 {name=l15 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 740 -590 0 1 {name=l16 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 -640 0 0 {name=l17 sig_type=std_logic lab=vpf}
C {lab_pin.sym} 840 -640 0 1 {name=l18 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -360 0 0 {name=M2
l=1u
w=48u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 -410 0 1 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 740 -310 0 1 {name=l20 sig_type=std_logic lab=x}
C {lab_pin.sym} 680 -360 0 0 {name=l21 sig_type=std_logic lab=icas}
C {lab_pin.sym} 840 -360 0 1 {name=l22 sig_type=std_logic lab=agnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -80 0 0 {name=M1
l=0.13u
w=1.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 -130 0 1 {name=l23 sig_type=std_logic lab=x}
C {lab_pin.sym} 740 -30 0 1 {name=l24 sig_type=std_logic lab=agnd}
C {lab_pin.sym} 680 -80 0 0 {name=l25 sig_type=std_logic lab=in}
C {lab_pin.sym} 840 -80 0 1 {name=l26 sig_type=std_logic lab=agnd}
C {sg13g2_pr/cap_cmim.sym} 1200 -320 0 0 {name=CF
model=cap_cmim
w=1.83u
l=1.83u
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 -370 0 1 {name=l27 sig_type=std_logic lab=in}
C {lab_pin.sym} 1200 -270 0 1 {name=l28 sig_type=std_logic lab=fb}
