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

The figures below come from one run of `signoff run signoff/islet.toml`
(configuration islet, kind models) on the schematic netlists with estimated
wire loads; nothing is extracted yet and no figure comes from a model. Each
row gives its worst value over the five corners (tt, slow_cold, slow_hot,
fast_cold, fast_hot) and over 0 and 10 nA of leakage where the row asks for
both, with the bench and corner that gave it.

| Row | Limit | Worst | Bench, corner |
|---|---|---|---|
| ENC, 10 nA, from .noise | at most 200 e rms | 168.4 e rms | noise, fast_hot |
| ENC, 1 nA (stretch) | at most 90 e rms | 144.7 e rms, missed | noise, fast_hot |
| Charge sensitivity | at least 80 mV/fC | 132.6 mV/fC | pulse, slow_hot |
| Peaking time | at most 120 ns | 25.6 ns | pulse, fast_hot |
| Threshold shift, rails moved 35 mV | at most 60 e | 34.4 e | supply, slow_hot |
| Power per channel | at most 20 uW | 15.2 uW | power, tt |
| Dispersion after trim, 30 samples | at most 80 e rms | 41.5 e rms | trim, tt |
| Dispersion after trim (stretch) | at most 50 e rms | 41.5 e rms | trim, tt |
| Dispersion before trim | reported | 298 e rms | trim, tt |
| 1616 e hit fires exactly once | 1 | 1 | hits, every corner |
| 300 e hit never fires | 0 | 0 | hits, every corner |
| False hits under 30 mV ripple at 40 MHz | 0 | 0 | ripple, every corner |
| Phase margin of the preamplifier loop | at least 60 deg | 101.4 deg | loop, slow_cold |

The project adds rows and goals of its own, with limits that are not the
specification's. The first three are goals on the worst figure of their row.

| Own row | Limit | Worst | Bench, corner |
|---|---|---|---|
| Threshold shift, 0 against 10 nA | at most 60 e | 46.9 e | supply, slow_hot |
| Krummenacher tail Vds | at least 0.1 V | 0.169 V | loop, slow_cold |
| VREF-gated device Vds | at least 0.1 V | 0.155 V | loop, fast_hot |
| Tail Vds before the rails move | at least 0.20 V | 0.228 V | loop, fast_hot |
| VREF-gated Vds before the rails move | at least 0.15 V | 0.155 V | loop, fast_hot |
| Noisy 1616 e hit under ripple | exactly 1 | 1 | ripple, every corner |
| Injected charge for 1000 e | 850 to 1150 e | 908 to 1092 e | inject, fast_cold and slow_hot |

Until the trim logic exists, the trim bench finds each sample's code by a
successive approximation in its deck, with one fixed VREF and VTH for every
sample. The real-number model, the trim logic and its flow are not written
yet, and the core is not drawn, so their rows stand open in signoff/pending, which CI
prints. Design failures met so far are in doc/failures.rst, and the review
findings with the tests that cover them in doc/design_review.rst.

## 2. Using it

Two commands serve.

| Command | What it does |
|---|---|
| `make demo` | netlists the schematics and runs the hits bench at tt, which prints the 1616 e and 300 e hits at 0 and 10 nA |
| `make test` | netlists the schematics, runs the known-answer tests of the bench routines (tests/run_tests.py), then `signoff run signoff/islet.toml` |

`make test` is what CI runs, through .ci/run. It needs ngspice, xschem, the
IHP SG13G2 kit under PDK_ROOT and `signoff`, the project's sign-off command,
which is installed on the machine and is not part of this repository. Only a
last line of SIGNOFF PASS from `signoff` is a sign-off; SIGNOFF OPEN means
that every failing item is on the pending list. One bench at one corner runs
with `signoff sim signoff/islet.toml BENCH --corner tt`.

## 3. Layout of the sources

The leaf cells are xschem schematics in xschem/, whose netlists `make netlist`
writes to build/xschem/. The levels above them are hand-written SPICE.

| Path | Contents |
|---|---|
| xschem/islet_preamp | input device, cascode, PMOS load with filtered gate, Cf |
| xschem/islet_krum | integrating Krummenacher with replica tail and slow node |
| xschem/islet_discpair | discriminator input pair and tail |
| xschem/islet_disc | mirror load, gain stage, hysteresis, output inverters |
| xschem/islet_tdac | 4-bit binary steering DAC |
| xschem/islet_inject | Cinj with transmission gates and strobe inverter |
| netlist/islet_core.spice | preamp, Krummenacher and pair, the block to be drawn |
| netlist/islet_channel.spice | the whole channel with wire loads |
| bench/ | sensor model, bias and VREF generator, decks, routines in bench/lib |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | known-answer cases for bench/lib and the worst-of-two form of loop.sp |

The kit's MOS subcircuits compute junction areas and perimeters from w and ng,
since the schematics give none, and estimated wire loads are in the two SPICE
levels.
