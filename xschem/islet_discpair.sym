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
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 7 -120 -40 -100 -40 {}
L 7 -120 0 -100 0 {}
L 7 100 -40 120 -40 {}
L 7 100 0 120 0 {}
L 7 -120 40 -100 40 {}
L 7 0 80 0 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=out dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=vth dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=dp dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=dn dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=idisc dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=agnd dir=inout}
T {out} -95 -46 0 0 0.2 0.2 {}
T {vth} -95 -6 0 0 0.2 0.2 {}
T {dp} 95 -46 0 1 0.2 0.2 {}
T {dn} 95 -6 0 1 0.2 0.2 {}
T {idisc} -95 34 0 0 0.2 0.2 {}
T {agnd} 0 63 0 0 0.2 0.2 {hcenter=true}
T {islet_discpair} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -100 -100 0 0 0.2 0.2 {}
