ISLET cosim: islet_trim in d_cosim searching the code on the channel
* ------------------------------------------------------------------------------
* cosim.sp : trim logic in Icarus driving the transistor channel
* ------------------------------------------------------------------------------
* Run by cosim.py after cosim_search.sp. cosim_setup.spice in the run folder
* holds dvth from that deck and the d_cosim model with the absolute path of
* the compiled logic. The logic's inj and code outputs reach the channel
* through bridges with 1 ns edges and 1 kohm, as the pins of supplies.spice
* do, and hit returns through a bridge at mid-rail. The op is solved with
* every logic output low, so the code pins take the reset code 8 only once
* the transient starts, long before the first injection.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/cosim_setup.spice

.param ileak=10n qhit=0 thit=60n
.param ikrum=10n itdac=24n dsh=0
.param vcal_lo=0.2 vcal_step=0.0685
.param ripple=0 tripple=1 sensor_ac=0
.include cosim_channel.sp
.options method=gear reltol=1e-4
.save v(hit) v(avdd) v(agnd) v(inj) v(busy) v(dref) v(code0) v(code1) v(code2) v(code3)

* ------------------------------------------------------------------------------
* Clock, reset and start
* ------------------------------------------------------------------------------
* The clock rises at 12.5 ns and every 25 ns after. start rises in a low
* phase and spans two rising edges, so that the clock gate's latch passes it
* ahead of the first gated edge.

aclk    0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[40e6 40e6] duty_cycle=0.5
+       init_phase=0 rise_delay=100p fall_delay=100p

vrst    rstraw   0 pwl(0 0 100n 0 101n 1)
vstart  startraw 0 pwl(0 0 330n 0 331n 1 380n 1 381n 0)
acontrol [rstraw startraw] [rst_n start] control
.model control adc_bridge in_low=0.5 in_high=0.5 rise_delay=100p fall_delay=100p

* ------------------------------------------------------------------------------
* Trim logic and its bridges
* ------------------------------------------------------------------------------

* One level for both thresholds, since an unknown hit would clock the
* capture flip-flop as a rising edge.
ahit    [hit] [hit_d] hitin
.model hitin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

atrim   [clk rst_n start hit_d] [inj_d code3_d code2_d code1_d code0_d busy_d] trim

apins   [inj_d code3_d code2_d code1_d code0_d busy_d] [injraw c3raw c2raw c1raw c0raw busy] pins
.model pins dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n

rinj    injraw inj   1k
rc3     c3raw  code3 1k
rc2     c2raw  code2 1k
rc1     c1raw  code1 1k
rc0     c0raw  code0 1k

* the pin level, for reading busy, inj and the code back
vdref   dref 0 {dvdd}

.control
set num_threads=1

.include lib/solver.ctl

* the search takes 15 slots of 1 us after start at 330 ns, four bits and
* the rounding step
tran 0.5n 16u 0 1n

let half = v(dref)[0]/2
let last = length(v(busy)) - 1
let busy_seen = vecmax(v(busy)) gt half
let busy_end = v(busy)[last] gt half
let searched = busy_seen * (1 - busy_end)

* injections, rising edges of inj at mid-level
let inj_up = v(inj) gt half
let inj_step = inj_up[1,last] - inj_up[0,last-1]
let inj_count = length(inj_step)*mean(inj_step gt 0)

let final_code = 8*(v(code3)[last] gt half) + 4*(v(code2)[last] gt half)
let final_code = final_code + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)

* At the op the code pins sit at 0, where a pixel set for the top of the
* range has hit high until the pins take the reset code, so fires are
* counted from just before start.
set edge_from = 320n
set edge_to = 16u
.include lib/edges.ctl

if searched = 0
  echo "search not finished: busy never rose or is still high at the end"
else
  if $edge_valid = 0
    echo "hit high at the start: no count of fires"
  else
    echo "code = $&final_code"
    echo "fires = $edge_count"
    echo "injections = $&inj_count"
  end
end
.endc
.end
