v {xschem version=3.4.7 file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
F {}
E {}
L 4 -120 -70 120 -70 {}
L 4 -120 70 120 70 {}
L 4 -120 -70 -120 70 {}
L 4 120 -70 120 70 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 120 -40 140 -40 {}
L 4 120 -20 140 -20 {}
L 4 -140 40 -120 40 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=b0 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=b1 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=b2 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=b3 dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=dp dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=dn dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=itdac dir=in}
B 5 -2.5 -92.5 2.5 -87.5 {name=avdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=agnd dir=inout}
T {b0} -115 -44 0 0 0.2 0.2 {}
T {b1} -115 -24 0 0 0.2 0.2 {}
T {b2} -115 -4 0 0 0.2 0.2 {}
T {b3} -115 16 0 0 0.2 0.2 {}
T {dp} 115 -44 0 1 0.2 0.2 {}
T {dn} 115 -24 0 1 0.2 0.2 {}
T {itdac} -115 36 0 0 0.2 0.2 {}
T {avdd} 0 -67 0 0 0.2 0.2 {hcenter=true}
T {agnd} 0 55 0 0 0.2 0.2 {hcenter=true}
T {islet_tdac} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -90 0 0 0.2 0.2 {}
