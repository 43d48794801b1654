..
   ===========================================================================
   datasheet.rst : ISLET readout channel datasheet
   ===========================================================================

ISLET readout channel
=====================

1. Description
--------------

ISLET is one readout channel of a hybrid pixel chip for X-ray and tracking
imaging on IHP SG13G2. A DC-coupled sensor of 150 fF feeds a cascoded
common-source charge preamplifier with a 5 fF feedback capacitor. An
integrating Krummenacher transconductor in the feedback discharges that
capacitor, supplies the sensor leakage and holds the output baseline at the
bench reference VREF, so the baseline follows VREF and not the pixel supply.
A differential discriminator with hysteresis compares the output with VTH. A
4-bit steering DAC trims each pixel's threshold, and a cap_cmim injector
delivers a test charge. The trim logic islet_trim finds each pixel's code by
a successive approximation with repeated injections and a rounding step.
Every analog device is sg13_lv MOS or a kit passive, and the logic is built
from sg13g2_stdcell.

::

   sensor 150 fF       +--------------- islet_core (drawn) ---------------+
   ileak       in      |  preamp CS + cascode --out/fb--+-- disc pair --+ |
   ------+-------------+     ^        Cf                |      VTH      | |
         |             |     +-- Krummenacher, slow node+ VREF          | |
   Cinj  |             +----------------------------------------dp, dn--+-+
   inj --+ islet_inject            code[3:0] --> islet_tdac --> dp, dn
                                   islet_disc: load, hysteresis --> hit
   islet_trim: clk rst_n start hit --> inject code[3:0] busy

2. Pins
-------

The channel's pins are listed below. Bias currents enter through diode
devices tied to the local rails.

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Nominal
     - Function
   * - in
     - analog
     - 0.50 V at tt
     - bump pad, sensor and Cinj
   * - hit
     - digital out
     - AVDD levels
     - discriminator output, about 10 fF of pixel logic
   * - vref
     - analog in
     - replica Vgs less 38 mV
     - baseline reference, bench ground
   * - vth
     - analog in
     - baseline + 1000 e
     - threshold reference, bench ground
   * - vcal_hi, vcal_lo
     - analog in
     - 68.5 mV apart
     - injection levels, Qinj = Cinj (vcal_hi - vcal_lo), 1000 e at tt
   * - inj
     - digital in
     - DVDD levels
     - a rising edge injects electrons
   * - code[3:0]
     - digital in
     - DVDD levels
     - trim code, a higher code raises the threshold
   * - ipa, icas, ikrum, idisc, idisc2, itdac
     - bias current
     - 0.8 uA, 0.245 uA, 10 nA, 0.25 uA, 0.1 uA, 24 nA
     - icas and itdac at 27 C, falling as 1/T
   * - avdd, agnd
     - supply
     - 1.08 to 1.32 V
     - local pixel rails

islet_trim has the ports clk (40 MHz), rst_n (asynchronous, active low),
start, hit, inject, code[3:0] and busy.

3. Operating conditions
-----------------------

Every row is judged at the five corners below, with the passives at wcs on
the slow and bcs on the fast corners, and at 0 and 10 nA of sensor leakage
where the row asks for both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
   * - tt
     - tt
     - 1.20 V
     - 27 C
   * - slow_cold
     - ss
     - 1.08 V
     - -20 C
   * - slow_hot
     - ss
     - 1.08 V
     - 70 C
   * - fast_cold
     - ff
     - 1.32 V
     - -20 C
   * - fast_hot
     - ff
     - 1.32 V
     - 70 C

The bench supplies the bias currents below, each through a 0.5 pF pad, and
one scale factor (bias_scale) moves all of them together, as an error of the
periphery's reference would. The saturation rows run with it at 0.9, 1.0 and
1.1.

.. list-table::
   :header-rows: 1

   * - Pin
     - Current
     - Into
   * - ipa
     - 0.8 uA, sunk
     - load reference diode (1:10 to the 8 uA load)
   * - icas
     - 0.245 uA at 27 C, falling as 1/T
     - cascode bias diode, 1.2 by 48 um
   * - ikrum
     - 10 nA
     - Krummenacher tail diodes (IK)
   * - idisc, idisc2
     - 0.25 and 0.1 uA
     - discriminator tail and gain stage
   * - itdac
     - 24 nA at 27 C, falling as 1/T
     - DAC unit

VREF is a replica of one input finger at the input device's current density
less 38 mV (vref_offset), on bench ground.

4. Performance
--------------

The figures below come from `signoff run signoff/islet.toml` at commit
c3079b7. The core (preamplifier, Krummenacher and discriminator pair) is
simulated as extracted from its layout, the discriminator, the DAC and the
injector on their schematic netlists, and the trim logic on its routed
netlist of kit cells. The model, logic and flow rows name them. Each row
gives its worst value over the five corners, both leakages and the bias
scale where the row sweeps them.

4.1 Rows of the specification
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The binding and stretch rows of the specification are listed first.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - ENC, 150 fF sensor with 10 nA leakage, from .noise
     - at most 200 e rms
     - 169.39 e rms
     - slow_hot ileak=10n
   * - Charge sensitivity, 1616 e hit
     - at least 80 mV/fC
     - 126.7 mV/fC
     - slow_hot ileak=0
   * - Peaking time, 1616 e hit
     - at most 120 ns
     - 60.814 ns
     - fast_hot ileak=10n
   * - Threshold dispersion after trim
     - at most 80 e rms
     - 23.567 e rms
     - tt, sigma of 30 samples
   * - Threshold shift, AVDD down 35 mV and AGND up 35 mV
     - at most 60 e
     - 21.882 e
     - slow_hot ileak=10n
   * - Power per channel, idle, from a transient
     - at most 20 uW
     - 16.457 uW
     - tt
   * - Real-number model against transistors, charge sensitivity
     - at most 10 %
     - 3.5967 %
     - slow_cold ileak=10n
   * - 1616 e hit fires exactly once, typical corner
     - at least 1, at most 1 pulses
     - 1 pulses
     - tt ileak=0
   * - 300 e hit never fires, typical corner
     - at most 0 pulses
     - 0 pulses
     - tt ileak=0
   * - 1616 e hit fires exactly once
     - at least 1, at most 1 pulses
     - 1 pulses
     - tt ileak=0
   * - 300 e hit never fires
     - at most 0 pulses
     - 0 pulses
     - tt ileak=0
   * - False hits, 30 mV p-p square ripple at 40 MHz on AVDD
     - at most 0 pulses
     - 0 pulses
     - tt ileak=0
   * - Phase margin of the preamplifier loop, 150 fF sensor
     - at least 60 deg
     - 76.394 deg
     - fast_cold ileak=10n
   * - Trim search against the noisy model, pixels not converged
     - at most 0 pixels
     - 0 pixels
     - tt
   * - Self-checking trim bench, Icarus and Verilator
     - at most 0 errors
     - 0 errors
     - tt
   * - Outputs unknown after reset, Icarus
     - at most 0 bits
     - 0 bits
     - tt
   * - Worst setup slack, slow and fast Liberty, 5% derate
     - at least 0 ns
     - 18.519 ns
     - tt
   * - Worst hold slack, slow and fast Liberty, 5% derate
     - at least 0 ns
     - 0.1242 ns
     - tt
   * - Routing and DRC violations after the stock flow
     - at most 0 count
     - 0 count
     - tt
   * - ENC at 1 nA leakage
     - at most 90 e rms
     - 136.09 e rms, missed
     - slow_hot ileak=1n
   * - Threshold dispersion after trim, stretch
     - at most 50 e rms
     - 23.567 e rms
     - tt, sigma of 30 samples
   * - Threshold dispersion before trim, reported
     - reported
     - 148.74 e rms
     - tt, sigma of 30 samples

.. image:: plots/pulse_corners.png
   :width: 640

.. image:: plots/enc_leakage.png
   :width: 640

.. image:: plots/trim_thresholds.png
   :width: 640

The three plots above were made by `make plots` on the design before the
input stack was resized (commit e3a243a) and have not been made again.

4.2 The project's own rows
^^^^^^^^^^^^^^^^^^^^^^^^^^

These rows and their limits are the project's, not the specification's.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - Threshold shift at fixed VTH, 0 against 10 nA of leakage
     - at most 60 e
     - 40.632 e
     - slow_hot ileak=0
   * - Krummenacher tail drain-source voltage, worst of nominal and moved rails
     - at least 0.1 V
     - 0.21093 V
     - slow_cold ileak=0
   * - VREF-gated pair device drain-source voltage, worst of nominal and moved rails
     - at least 0.1 V
     - 0.15738 V
     - fast_hot ileak=10n
   * - Krummenacher tail drain-source voltage before the rails move
     - at least 0.2 V
     - 0.27531 V
     - fast_hot ileak=0
   * - VREF-gated pair device drain-source voltage before the rails move
     - at least 0.15 V
     - 0.15738 V
     - fast_hot ileak=10n
   * - Input device XM1, vds - vdss, bias at 0.9 to 1.1
     - at least 0 V
     - 0.022461 V
     - tt bias_scale=0.9 ileak=0
   * - Input device XM1, vds - vdss, rails moved 35 mV, bias at 0.9 to 1.1
     - at least 0 V
     - 0.021193 V
     - tt bias_scale=0.9 ileak=0
   * - Input cascode XM2, vds - vdss, bias at 0.9 to 1.1
     - at least 0 V
     - 0.04142 V
     - fast_hot bias_scale=1.1 ileak=0
   * - Input cascode XM2, vds - vdss, rails moved 35 mV, bias at 0.9 to 1.1
     - at least 0 V
     - 0.0083464 V
     - fast_hot bias_scale=1.1 ileak=0
   * - PMOS load XM3, vds - vdss, bias at 0.9 to 1.1
     - at least 0 V
     - 0.29776 V
     - slow_hot bias_scale=1.1 ileak=10n
   * - PMOS load XM3, vds - vdss, rails moved 35 mV, bias at 0.9 to 1.1
     - at least 0 V
     - 0.28514 V
     - slow_hot bias_scale=1.1 ileak=10n
   * - VREF-gated Krummenacher device XKR, vds - vdss, bias at 0.9 to 1.1
     - at least 0 V
     - 0.024228 V
     - fast_hot bias_scale=0.9 ileak=10n
   * - VREF-gated Krummenacher device XKR, vds - vdss, rails moved 35 mV, bias at 0.9 to 1.1
     - at least 0 V
     - 0.024228 V
     - fast_hot bias_scale=0.9 ileak=10n
   * - Output-gated Krummenacher device XKO, vds - vdss, bias at 0.9 to 1.1
     - at least 0 V
     - 0.083789 V
     - slow_hot bias_scale=1.1 ileak=10n
   * - Output-gated Krummenacher device XKO, vds - vdss, rails moved 35 mV, bias at 0.9 to 1.1
     - at least 0 V
     - 0.044922 V
     - slow_hot bias_scale=1.1 ileak=10n
   * - Krummenacher tail XK1a, vds - vdss, bias at 0.9 to 1.1
     - at least 0 V
     - 0.13495 V
     - slow_hot bias_scale=0.9 ileak=0
   * - Krummenacher tail XK1a, vds - vdss, rails moved 35 mV, bias at 0.9 to 1.1
     - at least 0 V
     - 0.10469 V
     - slow_hot bias_scale=0.9 ileak=0
   * - PMOS source device XPS, vds - vdss, bias at 0.9 to 1.1
     - at least 0 V
     - 0.019732 V
     - slow_cold bias_scale=0.9 ileak=10n
   * - PMOS source device XPS, vds - vdss, rails moved 35 mV, bias at 0.9 to 1.1
     - at least 0 V
     - 0.017617 V
     - slow_cold bias_scale=0.9 ileak=10n
   * - Source device cascode XPC, vds - vdss, bias at 0.9 to 1.1
     - at least 0 V
     - 0.086952 V
     - slow_hot bias_scale=1.1 ileak=0
   * - Source device cascode XPC, vds - vdss, rails moved 35 mV, bias at 0.9 to 1.1
     - at least 0 V
     - 0.033856 V
     - slow_hot bias_scale=1.1 ileak=0
   * - Discriminator tail XDT, vds - vdss, bias at 0.9 to 1.1
     - at least 0 V
     - 0.10317 V
     - slow_hot bias_scale=1.1 ileak=0
   * - Discriminator tail XDT, vds - vdss, rails moved 35 mV, bias at 0.9 to 1.1
     - at least 0 V
     - 0.071476 V
     - slow_hot bias_scale=1.1 ileak=0
   * - Least saturation margin of the nine, nominal rails and bias
     - at least 0 V
     - 0.025629 V
     - slow_cold ileak=10n
   * - Least saturation margin of the nine, rails moved, every mismatch sample
     - at least 0 V
     - 0.015827 V
     - tt sample 5
   * - Output within 1 mV of its operating point after the supply ramp, at most half the power bench's run
     - at most 150 us
     - 110.22 us
     - slow_cold ileak=10n, 1 us ramp
   * - 5 ke hit fires exactly once
     - at least 1, at most 1 pulses
     - 1 pulses
     - tt ileak=0
   * - 20 ke hit fires exactly once
     - at least 1, at most 1 pulses
     - 1 pulses
     - tt ileak=0
   * - 80 ke hit fires exactly once
     - at least 1, at most 1 pulses
     - 1 pulses
     - tt ileak=0
   * - 1616 e hit 1.5 us after the pulse of a 5 ke hit fires exactly once
     - at least 1, at most 1 pulses
     - 1 pulses
     - tt ileak=0
   * - 1616 e hit 1.5 us after the pulse of a 20 ke hit fires exactly once
     - at least 1, at most 1 pulses
     - 1 pulses
     - tt ileak=0
   * - 1616 e hit 1.5 us after the pulse of a 80 ke hit fires exactly once
     - at least 1, at most 1 pulses
     - 0 pulses, missed
     - tt ileak=0
   * - Output below its baseline as that 1616 e hit arrives after a 5 ke hit
     - reported
     - 0.590 to 1.08 mV
     - range over every corner and both leakages
   * - Output below its baseline as that 1616 e hit arrives after a 20 ke hit
     - reported
     - 2.84 to 4.95 mV
     - range over every corner and both leakages
   * - Output below its baseline as that 1616 e hit arrives after a 80 ke hit
     - reported
     - 12.3 to 23.5 mV
     - range over every corner and both leakages
   * - Hysteresis from static sweeps of VTH, no hit, in electrons of the 1000 e threshold
     - reported
     - 231 to 311 e
     - range over every corner and both leakages
   * - Most pulses of 20 noisy 1050 e hits under ripple, each with its own noise
     - at most 1 pulses
     - no value, pending
     - -
   * - Most pulses of 20 noisy 1616 e hits under ripple, each with its own noise
     - at most 1 pulses
     - no value, pending
     - -
   * - Fewest pulses of 20 noisy 1616 e hits under ripple, each with its own noise
     - at least 1 pulses
     - no value, pending
     - -
   * - 1616 e hit under ripple with input noise sized from .noise fires exactly once
     - at least 1, at most 1 pulses
     - 1 pulses
     - tt ileak=0
   * - Mean threshold after trim, reported
     - reported
     - 1057.2 e
     - tt, mean of 30 samples
   * - Injected charge for a nominal 1000 e: Cinj at its corner (10 %) and switch charge (5 %)
     - at least 850, at most 1150 e
     - 1092.2 e
     - slow_hot
   * - Spread of the injected charge for a nominal 1000 e over mismatch, reported
     - reported
     - 7.4641 e rms
     - tt, sigma of 30 samples
   * - Injected charge taken into the model against Cinj (vcal_hi - vcal_lo) of the drawn Cinj at the corner
     - at most 15 %
     - 0.54346 %
     - fast_hot
   * - Trim logic in d_cosim on the transistor channel against a deck search on the same circuit, worst of a mid-range pixel and one at code 15
     - at most 0 codes
     - no value, pending
     - -
   * - Injections that the logic fires in d_cosim against the number its search must fire, worst of the two pixels
     - at most 0 injections
     - no value, pending
     - -
   * - Trimmed threshold on transistors less the model's prediction for the sample, every sample within half a DAC step
     - at most 0.5 steps
     - 0.44778 steps
     - tt sample 20

4.3 Leakage slew
^^^^^^^^^^^^^^^^

A leakage that rises too fast drives the output up until the slow loop
catches it and fires the pixel once. The table below gives the false hits
while the leakage rises linearly from 0 to 10 nA, from `make leakage-slew`
(bench leakage_slew, configuration islet, tt, commit 5122049, extracted core
without the saturation clamp). A run on the schematic with the clamp gave
the same counts. The table was run on the design before the bias change of
commit 4a3e58c and the redrawn core, and has not been run since. The fastest
ramp without a false hit is 200 us (50 pA/us).

.. list-table::
   :header-rows: 1

   * - Ramp time
     - Output peak over its baseline
     - False hits
   * - 1 us
     - 763 mV
     - 1
   * - 10 us
     - 696 mV
     - 1
   * - 20 us
     - 225 mV
     - 1
   * - 50 us
     - 45.5 mV
     - 1
   * - 100 us
     - 23.8 mV
     - 1
   * - 200 us
     - 12.7 mV
     - 0
   * - 500 us
     - 5.5 mV
     - 0
   * - 1 ms
     - 2.9 mV
     - 0

5. Trim procedure
-----------------

The global VTH is first set so that the median pixel sits at the injected
charge at code 8. The model bench places its pixels so. The trim bench sets
VTH for a 1000 e sensor hit at code 8 on a run without mismatch, and at tt
the injector gives 995 to 1000 e for that nominal 1000 e. islet_trim then
searches each pixel's code. From the MSB it sets a bit, fires injections of
vcal_hi - vcal_lo one every 40 clocks (inj high for 20 clocks), and keeps the
bit when more than half of them hit, since the threshold then still lies
below the charge. The two high bits take 128 injections and the two low bits
256. The code next to the result is then measured with 256 injections, and
the one of the two whose occupancy lies nearer half is kept. A search takes
1024 injections, about 1 ms at 40 MHz, and the clock gate stops every
flip-flop outside a search. A pixel beyond the DAC's range ends at code 0 or
15.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Injections, code bits 3 and 2
     - 128 (N_HIGH)
   * - Injections, code bits 1 and 0, and the rounding step
     - 256 (N_LOW)
   * - Clocks per injection
     - 40 (SLOT), inj high for 20 (INJECT_LEN)
   * - Code after reset
     - 8
   * - DAC step below code 8, model bench, at tt
     - 72.3 e
   * - DAC step above code 8, model bench, at tt
     - 78.1 e

The DAC steps come from pulse thresholds on transistors. The model bench
bisects the charge of a sensor hit that just fires at codes 0, 8 and 15,
with VTH set for 1000 e at code 8 on the channel without mismatch, and
takes one step below code 8 and one above, since the step grows with the
code. On a sample whose trip at code 0 lies below the baseline, so that
hit fires with no charge, the lowest code that trips above it takes the
place of code 0. The trim bench does the same on each mismatch sample and compares the
threshold that the code found leaves on transistors with the model's
noiseless threshold at that code. The steps above come from `signoff sim
signoff/islet.toml model --corner tt` on the extracted core at commit
ebe781b, before the charge window of the bisections grew to 3000 e. The
other corners have not been run with them yet. The DC trip sweeps used
before gave 66.4 e at tt.

In a 30-sample run at tt (`signoff sim signoff/islet.toml trim --corner tt
--samples 30` at commit 60a3d07, extracted core) every sample's trimmed
threshold on transistors lies within half a step of the model's, from -9.0
to +32.0 e and at most 0.443 steps (sample 6). The same run gives 27.6 e rms
of dispersion after trim, 142.2 e rms before and a mean of 1044 e after.
On 5 of its samples the trip at code 0 lies below the baseline, and the
step below code 8 comes from code 1 or 2.

The model places the half-occupancy threshold 38.8 e below the noiseless
one at tt (noise_offset_e, same run). This offset is a model estimate. The
model's noise has the correlation time of its own pulse (area squared over
twice the energy), which holds for white parallel noise, while about half of
the ENC is series noise. The mean threshold after trim rests on the same
estimate.

.. image:: plots/trim_search.png
   :width: 640

6. Layout
---------

The preamplifier, the Krummenacher and the discriminator input pair form
one core, drawn in Magic by layout/islet_core.tcl. It measures 90.3 by
61.8 um, as `make layout` prints it at commit a5c6f2e. The Krummenacher tail
array runs D K0 K1 K2 K3 K3 K2 K1 K0 D, each tail device drawn in two halves
placed symmetrically about the array's centre. The Krummenacher pair with
its replica, the IK/2 mirror and the discriminator pair are also
common-centroid, symmetric for every member and closed by end dummies, and
the input device has dummies. The 1.5 pF slow-node MIM is centred on the
tail array and covers all of it, and the other MIM capacitors lie over no
matched array. The core has no DRC error in the kit's deck and an LVS match
with netgen, and every row of the channel simulates its C-extracted netlist.
The trim logic is placed and routed by the stock OpenROAD flow on a 100 by
100 um core.

The picture below is generated from the core's GDS by `make layout-png`.

.. image:: islet_core_layout.png
   :width: 480

7. Limits of the verification
-----------------------------

The figures of section 4 come from ngspice on these netlists, and what the
runs leave out is listed here.

- ngspice devices are silent in a transient. The ENC is an estimate from
  .noise over the 1616 e peak, and leaves out the discriminator's own
  bandwidth. The model's noise is a seeded Gaussian process sized from that
  ENC, and the half-occupancy threshold in the model rests on it (section
  5). The cosim bench runs three injections a bit, since its transistors
  carry no noise, so its rounding step never rounds up. It searches one
  pixel set for 1000 e at code 8 and one set half a step inside code 15.
- Only the core is extracted, with capacitance alone (no resistance). The
  discriminator, the DAC and the injector are simulated on their schematic
  netlists with estimated wire loads, and the trim logic on its routed
  netlist (OpenROAD's write_cdl on the kit's CDL, cells from the kit's
  SPICE) with each net's wire capacitance from its SPEF lumped to ground.
  signoff's status words read "on the schematic" for every row of
  configuration islet, although the core is extracted there.
- Mismatch is run at tt only, 30 samples. The model bench searches 200
  pixels of a fixed test population at every corner, their code-8
  thresholds drawn with seed 7 at 180 e rms about the injected charge, the
  raw-spread goal of configuration islet. Pixels whose charge lies beyond
  the DAC's reach must end at code 0 or 15.
- The power row counts the logic between searches. A search draws more for
  its 1 ms.
- The power bench drives its own bias currents, not the bench bias of
  section 3. Its icas is a fixed 0.1 uA and its bias sum holds a fixed
  itdac, so the power and start-up rows are measured at a cascode current
  that the product never has. Its own 10 nA of sensor leakage also
  replaces any leakage that `signoff sim --at` sets.
- With no sensor leakage, after a 1 us supply ramp, the output settles
  later than the start-up row's 150 us at slow_cold.
- The flow's violation count holds routing and antenna violations. Density
  and fill coverage, which only KLayout's deck checks, are left out.
- The crossings of doc/crossings.rst were run on an earlier design (before
  itdac fell as 1/T, before the input stack was resized) and have not been
  run again. `make mismatch` at slow_cold and fast_hot is not built yet.
- The drawn core had DRC in the kit's deck, LVS and C extraction. It had no
  antenna check, no density or fill check and no mismatch of its own
  configuration. Its mismatch is run only through the channel's rows.
- The saturation margins use shadow copies of each device for vdss, which
  in the mismatch run draw their own mismatch, and so move vdss by a
  millivolt or two.
- The saturation clamp was tried and left out (ISLET design failures,
  failure 34), so the 80 ke recovery row is unmet. The seeded noisy hits of
  1050 and 1616 e are not built.
- The stretch row enc_1na (at most 90 e at 1 nA) is missed, with attempts in
  doc/attempts.
