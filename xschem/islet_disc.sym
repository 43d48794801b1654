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
L 4 -120 -50 120 -50 {}
L 4 -120 50 120 50 {}
L 4 -120 -50 -120 50 {}
L 4 120 -50 120 50 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 120 -20 140 -20 {}
L 4 -140 20 -120 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=dp dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=dn dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=hit dir=out}
B 5 -142.5 17.5 -137.5 22.5 {name=idisc2 dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=avdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=agnd dir=inout}
T {dp} -115 -24 0 0 0.2 0.2 {}
T {dn} -115 -4 0 0 0.2 0.2 {}
T {hit} 115 -24 0 1 0.2 0.2 {}
T {idisc2} -115 16 0 0 0.2 0.2 {}
T {avdd} 0 -47 0 0 0.2 0.2 {hcenter=true}
T {agnd} 0 35 0 0 0.2 0.2 {hcenter=true}
T {islet_disc} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -70 0 0 0.2 0.2 {}
