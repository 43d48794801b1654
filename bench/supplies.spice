* ------------------------------------------------------------------------------
* supplies.spice : pixel rails, digital pins and the hit load
* ------------------------------------------------------------------------------
* AVDD and AGND move apart from bench ground by dsh (V) each. From tripple a
* square of ripple (V peak to peak) at 40 MHz with 1 ns edges rides on AVDD.
* Digital pins swing to dvdd through 1 kohm with 1 ns edges. The trim code is
* the parameter code, 0 to 15; inj rises at tinj when injon is 1.

vavdd   avddq 0  {vdd - dsh}
vripple avdd  avddq pulse({-ripple/2} {ripple/2} {tripple} 1n 1n 11.5n 25n)
vagnd   agnd  0  {dsh}

.subckt islet_pins code0 code1 code2 code3 inj
vc0     c0raw 0  {dvdd*(floor(code)-2*floor(code/2))}
vc1     c1raw 0  {dvdd*(floor(code/2)-2*floor(code/4))}
vc2     c2raw 0  {dvdd*(floor(code/4)-2*floor(code/8))}
vc3     c3raw 0  {dvdd*(floor(code/8)-2*floor(code/16))}
rc0     c0raw code0 1k
rc1     c1raw code1 1k
rc2     c2raw code2 1k
rc3     c3raw code3 1k
vinj    injraw 0 pwl(0 0 {tinj} 0 {tinj+1n} {dvdd*injon})
rinj    injraw inj 1k
.ends
