ISLET power logic: idle trim logic on the kit's cells, clock gated
* ------------------------------------------------------------------------------
* power_logic.sp : DVDD power of islet_trim between searches
* ------------------------------------------------------------------------------
* Run by power.py. islet_trim is the routed netlist on the kit's
* transistor-level cells with its wire loads. Between searches only the clock
* gate's input side toggles, so a few clock periods after an op in the idle
* state give the whole idle power. The clock pin's load, driven by the
* periphery's clock through 1 kohm, is counted with it.


vdvdd   dvdd 0 {dvdd}
vclk    clkraw 0 pulse(0 {dvdd} 50n 1n 1n 11.5n 25n)
rclk    clkraw clk 1k
vrstn   rstnraw 0 {dvdd}
rrstn   rstnraw rst_n 1k
vstart  startraw 0 0
rstart  startraw start 1k
vhit    hitraw 0 0
rhit    hitraw hit 1k
xtrim   clk rst_n start hit inject code0 code1 code2 code3 busy dvdd 0 islet_trim

* the pins of the pixel that the outputs drive
cinject inject 0 5f
ccode0  code0 0 5f
ccode1  code1 0 5f
ccode2  code2 0 5f
ccode3  code3 0 5f
cbusy   busy 0 5f

.save v(dvdd) i(vdvdd) v(clkraw) i(vclk) v(xtrim.gclk) v(busy)

.control
set num_threads=1

* idle after reset, clock low
op
let idle_busy = v(busy)

* four clock periods after three to settle
tran 0.5n 250n 0 2n
let logic_power = -v(dvdd)*i(vdvdd)
let clock_power = -v(clkraw)*i(vclk)
meas tran logic_w avg logic_power from=150n to=250n
meas tran clock_w avg clock_power from=150n to=250n
meas tran gated_max max v(xtrim.gclk) from=50n to=250n
meas tran busy_max max v(busy) from=50n to=250n

* the gated clock and busy must stay low, or the logic was not idle
let idle = (gated_max lt 0.1) * (busy_max lt 0.1)
if idle
  let logic_uw = 1e6*(logic_w + clock_w)
  print logic_uw
else
  echo "no logic power: the gated clock or busy moved"
end
.endc
.end
