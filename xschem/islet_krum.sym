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
L 7 100 -40 120 -40 {}
L 7 -120 -40 -100 -40 {}
L 7 -120 0 -100 0 {}
L 7 -120 40 -100 40 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
B 5 117.5 -42.5 122.5 -37.5 {name=in dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=out dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=vref dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=ikrum dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=avdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=agnd dir=inout}
T {in} 95 -46 0 1 0.2 0.2 {}
T {out} -95 -46 0 0 0.2 0.2 {}
T {vref} -95 -6 0 0 0.2 0.2 {}
T {ikrum} -95 34 0 0 0.2 0.2 {}
T {avdd} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {agnd} 0 63 0 0 0.2 0.2 {hcenter=true}
T {islet_krum} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -100 -100 0 0 0.2 0.2 {}
