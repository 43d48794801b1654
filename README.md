# ISLET

ISLET is one readout channel of a hybrid pixel chip for X-ray and tracking
imaging on IHP SG13G2. A cascoded common-source charge preamplifier takes the
hit from a DC-coupled 150 fF sensor. Its feedback is an integrating
Krummenacher transconductor, which discharges the 5 fF feedback capacitor,
supplies the sensor leakage and pins the output baseline to the reference
VREF, so the baseline follows VREF and not the pixel supply. A differential
discriminator with hysteresis compares the output with VTH, a 4-bit steering
DAC trims each pixel's threshold, and a cap_cmim injector serves calibration.
Every device is sg13_lv MOS or a kit passive.

```
 sensor (bench)            islet_core
 150 fF, ileak   in   +---------------------------------------------+
 ---------+-----------+--[ preamp: CS + cascode, Cf ]--out--+--fb--+ |
          |           |        ^                             |      | |
   Cinj   |           |        +--[ Krummenacher, slow node ]+ VREF | |
 inject --+           |                                      |      | |
 (islet_inject)       |                 [ disc pair ]--------+ VTH  | |
                      +-------------------|---|-------------------- + |
                                          dp  dn
           code[3:0] --[ islet_tdac ]-----+---+
                                          [ islet_disc: load, gain,
                                            hysteresis, output ] --> hit
```

## 1. Results

The figures below come from `signoff run signoff/islet.toml` (configuration
islet, kind models) at commit c3079b7, whose last line was SIGNOFF FAIL only
because the cosim rows gave no value at the two fast corners, which now
stand in signoff/pending. It simulated the core (preamplifier, Krummenacher
and discriminator pair) as extracted from its Magic layout, the
discriminator, DAC and injector on their schematic netlists with estimated
wire loads, and the trim logic on its routed netlist of kit cells. signoff's
status words read "on the schematic" for every row of this configuration,
although its notes name only the other cells as simulated from their SPICE
netlists. Each row gives its worst value over the five corners (tt,
slow_cold, slow_hot, fast_cold, fast_hot), both leakages where the row asks
for both, and the bias scale where the row sweeps it, with the place that
gave it. The datasheet, doc/datasheet.rst, carries the same figures.

| Row | Limit | Worst | Where |
|---|---|---|---|
| ENC, 150 fF sensor with 10 nA leakage, from .noise | at most 200 e rms | 169.39 e rms | slow_hot ileak=10n |
| Charge sensitivity, 1616 e hit | at least 80 mV/fC | 126.7 mV/fC | slow_hot ileak=0 |
| Peaking time, 1616 e hit | at most 120 ns | 60.814 ns | fast_hot ileak=10n |
| Threshold dispersion after trim | at most 80 e rms | 23.567 e rms | tt, sigma of 30 samples |
| Threshold shift, AVDD down 35 mV and AGND up 35 mV | at most 60 e | 21.882 e | slow_hot ileak=10n |
| Power per channel, idle, from a transient | at most 20 uW | 16.457 uW | tt |
| Real-number model against transistors, charge sensitivity | at most 10 % | 3.5967 % | slow_cold ileak=10n |
| 1616 e hit fires exactly once, typical corner | at least 1, at most 1 pulses | 1 pulses | tt ileak=0 |
| 300 e hit never fires, typical corner | at most 0 pulses | 0 pulses | tt ileak=0 |
| 1616 e hit fires exactly once | at least 1, at most 1 pulses | 1 pulses | tt ileak=0 |
| 300 e hit never fires | at most 0 pulses | 0 pulses | tt ileak=0 |
| False hits, 30 mV p-p square ripple at 40 MHz on AVDD | at most 0 pulses | 0 pulses | tt ileak=0 |
| Phase margin of the preamplifier loop, 150 fF sensor | at least 60 deg | 76.394 deg | fast_cold ileak=10n |
| Trim search against the noisy model, pixels not converged | at most 0 pixels | 0 pixels | tt |
| Self-checking trim bench, Icarus and Verilator | at most 0 errors | 0 errors | tt |
| Outputs unknown after reset, Icarus | at most 0 bits | 0 bits | tt |
| Worst setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 18.519 ns | tt |
| Worst hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.1242 ns | tt |
| Routing and DRC violations after the stock flow | at most 0 count | 0 count | tt |
| ENC at 1 nA leakage | at most 90 e rms | 136.09 e rms, missed | slow_hot ileak=1n |
| Threshold dispersion after trim, stretch | at most 50 e rms | 23.567 e rms | tt, sigma of 30 samples |
| Threshold dispersion before trim, reported | reported | 148.74 e rms | tt, sigma of 30 samples |

The project adds rows and goals of its own, with limits that are not the
specification's. Saturation margins are vds - vdss with vdss from the kit's
model, with every bench bias current at 0.9, 1.0 and 1.1 of nominal, and the
_moved rows with AVDD down and AGND up by 35 mV. The input stack's budget,
and why the 30 mV goal on the nominal margins is missed by 4.4 mV, is in
doc/design_review.rst, section 6.

| Own row | Limit | Worst | Where |
|---|---|---|---|
| Threshold shift at fixed VTH, 0 against 10 nA of leakage | at most 60 e | 40.632 e | slow_hot ileak=0 |
| Krummenacher tail drain-source voltage, worst of nominal and moved rails | at least 0.1 V | 0.21093 V | slow_cold ileak=0 |
| VREF-gated pair device drain-source voltage, worst of nominal and moved rails | at least 0.1 V | 0.15738 V | fast_hot ileak=10n |
| Krummenacher tail drain-source voltage before the rails move | at least 0.2 V | 0.27531 V | fast_hot ileak=0 |
| VREF-gated pair device drain-source voltage before the rails move | at least 0.15 V | 0.15738 V | fast_hot ileak=10n |
| Input device XM1, vds - vdss, bias at 0.9 to 1.1 | at least 0 V | 0.022461 V | tt bias_scale=0.9 ileak=0 |
| Input device XM1, vds - vdss, rails moved 35 mV, bias at 0.9 to 1.1 | at least 0 V | 0.021193 V | tt bias_scale=0.9 ileak=0 |
| Input cascode XM2, vds - vdss, bias at 0.9 to 1.1 | at least 0 V | 0.04142 V | fast_hot bias_scale=1.1 ileak=0 |
| Input cascode XM2, vds - vdss, rails moved 35 mV, bias at 0.9 to 1.1 | at least 0 V | 0.0083464 V | fast_hot bias_scale=1.1 ileak=0 |
| PMOS load XM3, vds - vdss, bias at 0.9 to 1.1 | at least 0 V | 0.29776 V | slow_hot bias_scale=1.1 ileak=10n |
| PMOS load XM3, vds - vdss, rails moved 35 mV, bias at 0.9 to 1.1 | at least 0 V | 0.28514 V | slow_hot bias_scale=1.1 ileak=10n |
| VREF-gated Krummenacher device XKR, vds - vdss, bias at 0.9 to 1.1 | at least 0 V | 0.024228 V | fast_hot bias_scale=0.9 ileak=10n |
| VREF-gated Krummenacher device XKR, vds - vdss, rails moved 35 mV, bias at 0.9 to 1.1 | at least 0 V | 0.024228 V | fast_hot bias_scale=0.9 ileak=10n |
| Output-gated Krummenacher device XKO, vds - vdss, bias at 0.9 to 1.1 | at least 0 V | 0.083789 V | slow_hot bias_scale=1.1 ileak=10n |
| Output-gated Krummenacher device XKO, vds - vdss, rails moved 35 mV, bias at 0.9 to 1.1 | at least 0 V | 0.044922 V | slow_hot bias_scale=1.1 ileak=10n |
| Krummenacher tail XK1a, vds - vdss, bias at 0.9 to 1.1 | at least 0 V | 0.13495 V | slow_hot bias_scale=0.9 ileak=0 |
| Krummenacher tail XK1a, vds - vdss, rails moved 35 mV, bias at 0.9 to 1.1 | at least 0 V | 0.10469 V | slow_hot bias_scale=0.9 ileak=0 |
| PMOS source device XPS, vds - vdss, bias at 0.9 to 1.1 | at least 0 V | 0.019732 V | slow_cold bias_scale=0.9 ileak=10n |
| PMOS source device XPS, vds - vdss, rails moved 35 mV, bias at 0.9 to 1.1 | at least 0 V | 0.017617 V | slow_cold bias_scale=0.9 ileak=10n |
| Source device cascode XPC, vds - vdss, bias at 0.9 to 1.1 | at least 0 V | 0.086952 V | slow_hot bias_scale=1.1 ileak=0 |
| Source device cascode XPC, vds - vdss, rails moved 35 mV, bias at 0.9 to 1.1 | at least 0 V | 0.033856 V | slow_hot bias_scale=1.1 ileak=0 |
| Discriminator tail XDT, vds - vdss, bias at 0.9 to 1.1 | at least 0 V | 0.10317 V | slow_hot bias_scale=1.1 ileak=0 |
| Discriminator tail XDT, vds - vdss, rails moved 35 mV, bias at 0.9 to 1.1 | at least 0 V | 0.071476 V | slow_hot bias_scale=1.1 ileak=0 |
| Least saturation margin of the nine, nominal rails and bias | at least 0 V | 0.025629 V | slow_cold ileak=10n |
| Least saturation margin of the nine, rails moved, every mismatch sample | at least 0 V | 0.015827 V | tt sample 5 |
| Output within 1 mV of its operating point after the supply ramp, at most half the power bench's run | at most 150 us | 110.22 us | slow_cold ileak=10n, 1 us ramp |
| 5 ke hit fires exactly once | at least 1, at most 1 pulses | 1 pulses | tt ileak=0 |
| 20 ke hit fires exactly once | at least 1, at most 1 pulses | 1 pulses | tt ileak=0 |
| 80 ke hit fires exactly once | at least 1, at most 1 pulses | 1 pulses | tt ileak=0 |
| 1616 e hit 1.5 us after the pulse of a 5 ke hit fires exactly once | at least 1, at most 1 pulses | 1 pulses | tt ileak=0 |
| 1616 e hit 1.5 us after the pulse of a 20 ke hit fires exactly once | at least 1, at most 1 pulses | 1 pulses | tt ileak=0 |
| 1616 e hit 1.5 us after the pulse of a 80 ke hit fires exactly once | at least 1, at most 1 pulses | 0 pulses, missed | tt ileak=0 |
| Output below its baseline as that 1616 e hit arrives after a 5 ke hit | reported | 0.590 to 1.08 mV | range over every corner and both leakages |
| Output below its baseline as that 1616 e hit arrives after a 20 ke hit | reported | 2.84 to 4.95 mV | range over every corner and both leakages |
| Output below its baseline as that 1616 e hit arrives after a 80 ke hit | reported | 12.3 to 23.5 mV | range over every corner and both leakages |
| Hysteresis from static sweeps of VTH, no hit, in electrons of the 1000 e threshold | reported | 231 to 311 e | range over every corner and both leakages |
| Most pulses of 20 noisy 1050 e hits under ripple, each with its own noise | at most 1 pulses | no value, pending | |
| Most pulses of 20 noisy 1616 e hits under ripple, each with its own noise | at most 1 pulses | no value, pending | |
| Fewest pulses of 20 noisy 1616 e hits under ripple, each with its own noise | at least 1 pulses | no value, pending | |
| 1616 e hit under ripple with input noise sized from .noise fires exactly once | at least 1, at most 1 pulses | 1 pulses | tt ileak=0 |
| Mean threshold after trim, reported | reported | 1057.2 e | tt, mean of 30 samples |
| Injected charge for a nominal 1000 e: Cinj at its corner (10 %) and switch charge (5 %) | at least 850, at most 1150 e | 1092.2 e | slow_hot |
| Spread of the injected charge for a nominal 1000 e over mismatch, reported | reported | 7.4641 e rms | tt, sigma of 30 samples |
| Injected charge taken into the model against Cinj (vcal_hi - vcal_lo) of the drawn Cinj at the corner | at most 15 % | 0.54346 % | fast_hot |
| Trim logic in d_cosim on the transistor channel against a deck search on the same circuit, worst of a mid-range pixel and one at code 15 | at most 0 codes | no value, pending | |
| Injections that the logic fires in d_cosim against the number its search must fire, worst of the two pixels | at most 0 injections | no value, pending | |
| Trimmed threshold on transistors less the model's prediction for the sample, every sample within half a DAC step | at most 0.5 steps | 0.44778 steps | tt sample 20 |

The drawn core has a configuration of its own, signoff/islet_core.toml (kind
analog), which the same commit ended with SIGNOFF PASS: no DRC error in the
kit's deck, an LVS match of 30 devices and 13 ports, C extraction, and a
charge sensitivity of the core alone of at least 80 mV/fC at tt, slow_cold
and fast_hot (bench core). The core measures 90.3 by 61.8 um, and
doc/islet_core_layout.png shows it. Four planted faults are caught: a
swapped connection in the Krummenacher pair's array by LVS, the load-gate
capacitor returned to AGND by the ripple row, Cinj drawn at half its size by
the model bench's injected-charge row, and the search's keep rule inverted
by the logic bench.

The trim logic islet_trim (rtl/islet_trim.sv) searches each pixel's code
with repeated injections, and the real-number model islet_model
(model/islet_model.sv) stands in for the channel in that search. The model
takes its parameters at each corner from block runs of the transistors
(bench model), including its two DAC steps from pulse thresholds, and its
gain is compared with the channel's. The trim bench applies on transistors
the code that the logic finds against each mismatch sample's noisy model,
the cosim bench runs the logic in ngspice's d_cosim on the transistor
channel, and the flow bench takes the logic through the stock OpenROAD flow.
Design failures are in doc/failures.rst, the attempts at the 1 nA ENC row
and its noise breakdown by device in doc/attempts/, and the review findings
with the tests that cover them in doc/design_review.rst. doc/crossings.rst
holds runs of an earlier design and has not been run again.

## 2. Using it

These commands serve.

| Command | What it does |
|---|---|
| `make demo` | netlists the schematics, draws the core and runs the hits bench at tt, which prints the 1616 e and 300 e hits at 0 and 10 nA |
| `make test` | netlists the schematics, draws the core, runs the known-answer tests of the bench routines (tests/run_tests.py), then `signoff run` on signoff/islet_core.toml and signoff/islet.toml |
| `make layout` | draws the core in Magic into build/layout (`make layout-png` also writes doc/islet_core_layout.png) |
| `make crossings` | runs the benches at the crossings outside CI and writes doc/crossings.rst (`JOBS=N` sets the cores) |
| `make train` | 64 injections of 1000 e at 1 us on transistors at tt, outside CI |
| `make model` | builds the model's testbench with Verilator (build/model) |
| `make cosim` | compiles the trim logic for d_cosim with Icarus (build/cosim) |
| `make trim-netlist` | runs the OpenROAD flow on the trim logic and writes its transistor-level netlist (build/trim) |
| `make typical-par` | runs the model bench at tt and writes model/typical.par, which the logic bench reads, through the bench's own writer |
| `make leakage-slew` | sweeps the leakage's rise time from 0 to 10 nA at tt, outside CI, for the datasheet's slew figure |
| `make noise-devices` | each noise source's share of the 1 nA ENC at slow_hot, outside CI |
| `make plots` | runs the pulse and noise plots, reads the last signoff run, and writes doc/plots (installs matplotlib with pip) |

`make test` is what CI runs, through .ci/run. On a clean clone of commit
dfabf17 it took 37 minutes on 8 cores and 234 CPU-minutes, over the budget
of 25 minutes and 150 CPU-minutes that a two-core machine needs.
It needs ngspice, xschem, Magic, netgen, Icarus Verilog, Verilator, the
OpenROAD flow scripts under FLOW_HOME (with OpenROAD and Yosys), the IHP
SG13G2 kit under PDK_ROOT and
`signoff`, the project's sign-off command, which is installed on the machine
and is not part of this repository. Only a last line of SIGNOFF PASS from
`signoff` is a sign-off; SIGNOFF OPEN means that every failing item is on the
pending list. One bench at one corner runs with
`signoff sim signoff/islet.toml BENCH --corner tt`.

## 3. Layout of the sources

The leaf cells are xschem schematics in xschem/, whose netlists `make netlist`
writes to build/xschem/. The levels above them are hand-written SPICE, and
the core is drawn by a Magic script.

| Path | Contents |
|---|---|
| xschem/islet_preamp | input device, cascode, PMOS load with filtered gate, Cf |
| xschem/islet_krum | integrating Krummenacher with replica tail and slow node |
| xschem/islet_discpair | discriminator input pair and tail |
| xschem/islet_disc | mirror load, gain stage, hysteresis, output inverters |
| xschem/islet_tdac | 4-bit binary steering DAC |
| xschem/islet_inject | Cinj with transmission gates and strobe inverter |
| netlist/islet_core.spice | preamp, Krummenacher and pair, the drawn block |
| netlist/islet_channel.spice | the whole channel with wire loads between the blocks |
| layout/ | the Magic script of the core and the script of its picture |
| rtl/islet_trim.sv | the trim search, synthesisable SystemVerilog |
| model/ | the real-number model, its testbench (gain, search, self-check) and the reset test |
| flow/ | the OpenROAD flow script, its settings and constraints, and the netlist writer for the power bench |
| bench/ | sensor model, bias and VREF generator, decks, the model, trim, cosim, logic, power and crossing scripts, routines in bench/lib |
| signoff/ | configurations, locked limits and the pending list |
| tests/ | known-answer cases for bench/lib and the bench scripts, and the planted faults in tests/faults |

The kit's MOS subcircuits compute junction areas and perimeters from w and ng
in the schematic netlists, and Magic's extraction gives them for the core.
Estimated wire loads remain in netlist/islet_channel.spice, between the
blocks.
