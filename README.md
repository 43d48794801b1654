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

The figures below come from the `signoff run signoff/islet.toml`
(configuration islet, kind models) that .ci/run made on a clean clone of
commit 5149d8a, the first commit with the trim logic to pass CI. It simulated the core
(preamplifier, Krummenacher and discriminator pair) as extracted from its
Magic layout, the discriminator, DAC and injector on their schematic
netlists with estimated wire loads, and the trim logic on its routed netlist
of kit cells. signoff's status words read "on the schematic" for every row
of this configuration, although its notes name only the other cells as
simulated from their SPICE netlists. The model, logic and flow rows are
named as such. Each row gives its worst value over the five corners (tt,
slow_cold, slow_hot, fast_cold, fast_hot) and over 0 and 10 nA of leakage
where the row asks for both, with the bench and corner that gave it. The
datasheet, doc/datasheet.rst, carries the same table.

| Row | Limit | Worst | Bench, corner |
|---|---|---|---|
| ENC, 10 nA, from .noise | at most 200 e rms | 160 e rms | noise, slow_hot ileak=10n |
| ENC, 1 nA (stretch) | at most 90 e rms | 127.5 e rms, missed | noise, slow_hot ileak=1n |
| Charge sensitivity | at least 80 mV/fC | 136.2 mV/fC | pulse, slow_hot ileak=0 |
| Peaking time | at most 120 ns | 51.35 ns | pulse, fast_hot ileak=10n |
| Threshold shift, rails moved 35 mV | at most 60 e | 28.13 e | supply, fast_hot ileak=0 |
| Power per channel, with the idle trim logic | at most 20 uW | 16.42 uW | power, tt |
| Dispersion after trim, 30 samples | at most 80 e rms | 34.35 e rms | trim, tt, codes from islet_trim on the model |
| Dispersion after trim (stretch) | at most 50 e rms | 34.35 e rms | trim, tt |
| Dispersion before trim | reported | 142.3 e rms | trim, tt |
| Model against transistors, charge sensitivity | at most 10 % | 3.966 % | model, slow_cold ileak=0 |
| Trim search on the noisy model, 200 pixels | 0 pixels | 0 | model, every corner |
| Logic bench, Icarus and Verilator | 0 errors | 0 | logic |
| Unknown outputs after reset | 0 bits | 0 | logic |
| Setup slack, 5 % derate | at least 0 ns | 18.52 ns | flow, slow and fast Liberty |
| Hold slack, 5 % derate | at least 0 ns | 0.1242 ns | flow, slow and fast Liberty |
| Routing and antenna violations | 0 | 0 | flow |
| 1616 e hit fires exactly once | 1 | 1 | hits, every corner |
| 300 e hit never fires | 0 | 0 | hits, every corner |
| False hits under 30 mV ripple at 40 MHz | 0 | 0 | ripple, every corner |
| Phase margin of the preamplifier loop | at least 60 deg | 84.22 deg | loop, fast_cold ileak=0 |

The project adds rows and goals of its own, with limits that are not the
specification's. The first three are goals on the worst figure of their row,
and the saturation margins are vds - vdss with vdss from the kit's model, at
nominal rails.

| Own row | Limit | Worst | Bench, corner |
|---|---|---|---|
| Threshold shift, 0 against 10 nA | at most 60 e | 40.63 e | supply, slow_hot ileak=0 |
| Krummenacher tail Vds | at least 0.1 V | 0.193 V | loop, slow_cold |
| VREF-gated device Vds | at least 0.1 V | 0.161 V | loop, fast_hot |
| Tail Vds before the rails move | at least 0.20 V | 0.251 V | loop, fast_hot |
| VREF-gated Vds before the rails move | at least 0.15 V | 0.161 V | loop, fast_hot |
| Input device XM1 saturation margin | at least 0 V | 8.9 mV | loop, fast_cold |
| Cascode XM2 saturation margin | at least 0 V | 13.3 mV | loop, fast_hot |
| PMOS load XM3 saturation margin | at least 0 V | 325 mV | loop, slow_hot |
| XKR saturation margin | at least 0 V | 30.2 mV | loop, fast_hot |
| XKO saturation margin | at least 0 V | 116 mV | loop, slow_hot |
| Tail XK1a saturation margin | at least 0 V | 117 mV | loop, slow_hot |
| Source device XPS saturation margin | at least 0 V | 42.5 mV | loop, fast_cold |
| Its cascode XPC saturation margin | at least 0 V | 79.4 mV | loop, slow_hot |
| Discriminator tail XDT saturation margin | at least 0 V | 81.3 mV | loop, fast_hot |
| Start-up, output within 1 mV | at most 150 us | 115.8 us | power, slow_cold |
| Trim logic in d_cosim against a deck search | at most 1 code | 0 codes | cosim, every corner |
| Injected charge into the model against the drawn Cinj | at most 15 % | 0.5435 % | model, fast_hot |
| 20 ke hit fires exactly once | 1 | 1 | recovery, every corner |
| 1616 e hit 2 us after a 20 ke hit fires | 1 | 1 | recovery, every corner |
| Noisy 1616 e hit under ripple | exactly 1 | 1 | ripple, every corner |
| Injected charge for 1000 e | 850 to 1150 e | 908 to 1092 e | inject, fast_cold and slow_hot |
| Raw spread (goal) | at most 180 e rms | 142.3 e rms | trim, tt |
| Mean threshold after trim | reported | 1060 e | trim, tt |
| Spread of the injected charge | reported | 7.5 e rms | inject, tt |

With the rails moved by 35 mV the cascode XM2 sits 19.7 mV inside triode at
fast_hot. The loop bench prints that case as sat_xm2_worst_v, and the
threshold shift row judges its effect.

The drawn core has a configuration of its own, signoff/islet_core.toml (kind
analog), which the same run ended with SIGNOFF PASS: no DRC error in
the kit's deck, an LVS match of 28 devices and 13 ports, C extraction, and a
charge sensitivity of the core alone of at least 80 mV/fC at tt, slow_cold
and fast_hot (bench core). The core measures 91.3 by 61.8 um, and
doc/islet_core_layout.png shows it. Four planted faults are caught: a
swapped connection in the Krummenacher pair's array by LVS, the load-gate
capacitor returned to AGND by the ripple row, Cinj drawn at half its size by
the model bench's injected-charge row, and the search's keep rule inverted
by the logic bench.

The trim logic islet_trim (rtl/islet_trim.sv) searches each pixel's code
with repeated injections, and the real-number model islet_model
(model/islet_model.sv) stands in for the channel in that search. The model
takes its parameters at each corner from block runs of the transistors
(bench model), and its gain is compared with the channel's. The trim bench
applies on transistors the code that the logic finds against each mismatch
sample's noisy model, the cosim bench runs the logic in ngspice's d_cosim on
the transistor channel at every corner, and the flow bench takes the logic
through the stock OpenROAD flow. doc/datasheet.rst holds the datasheet. The
runs at the crossings of the supply, temperature and passive ranges are in
doc/crossings.rst, design failures in doc/failures.rst, the attempts at the
1 nA ENC row in doc/attempts/, and the review findings with the tests that
cover them in doc/design_review.rst.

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

`make test` is what CI runs, through .ci/run, in about 18 minutes on 8 cores.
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
