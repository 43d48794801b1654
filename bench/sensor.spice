* ------------------------------------------------------------------------------
* sensor.spice : pixel sensor model, 150 fF with leakage and a hit
* ------------------------------------------------------------------------------
* Needs the deck's parameters ileak (A), qhit (electrons), thit (s) and
* sensor_ac, the ac magnitude of the hit source (1 for .noise, 0 elsewhere).

.subckt islet_sensor in ret
cdet    in  ret 150f
ileak   in  ret {ileak}

* the leakage as a voltage, for control blocks that need its value
vleak   leakref 0 {ileak}
rleak   leakref 0 1g

* hit: electrons collected, 1 ns rise and 4 ns fall
ihit    in  ret dc 0 ac {sensor_ac} pwl(0 0 {thit} 0 {thit+1n} {qhit*2*1.602177e-19/5n} {thit+5n} 0)

* shot noise 2q ileak for .noise, copied from a resistor held at 27 C
* because ngspice current sources are silent; the gain is zero at zero leakage
rshot   nshot 0 1k temp=27
vshot   nshot 0 0
fshot   in  ret vshot {sqrt(2*1.602177e-19*ileak*1k/(4*1.380649e-23*300.15))}
.ends
