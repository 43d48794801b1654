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
     - replica Vgs less 45 mV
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
     - 0.8 uA, 0.1 uA, 10 nA, 0.25 uA, 0.1 uA, 24 nA
     - itdac at 27 C, falling as 1/T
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

The figures below come from one `signoff run signoff/islet.toml`, the one
that .ci/run made on a clean clone of commit 5149d8a.
The core (preamplifier, Krummenacher and discriminator pair) is simulated
as extracted from its layout, the discriminator, the DAC and the injector on
their schematic netlists, and the trim logic on its routed netlist of kit
cells. Rows that name the model say so. Each row gives its worst value over
the five corners and both leakages, with the bench and corner that gave it.

4.1 Rows of the specification
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The binding and stretch rows of the specification are listed first.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Bench, corner, netlist
   * - ENC, 150 fF, 10 nA, from .noise
     - at most 200 e rms
     - 160 e rms
     - noise, slow_hot ileak=10n, extracted core
   * - Charge sensitivity
     - at least 80 mV/fC
     - 136.2 mV/fC
     - pulse, slow_hot ileak=0, extracted core
   * - Peaking time
     - at most 120 ns
     - 51.35 ns
     - pulse, fast_hot ileak=10n, extracted core
   * - Dispersion after trim, 30 samples
     - at most 80 e rms
     - 34.35 e rms
     - trim, tt, extracted core, codes from islet_trim on the model
   * - Threshold shift, AVDD down and AGND up 35 mV
     - at most 60 e
     - 28.13 e
     - supply, fast_hot ileak=0, extracted core
   * - Power per channel, idle, with the trim logic
     - at most 20 uW
     - 16.42 uW
     - power, tt, extracted core and routed logic
   * - Model against transistors, charge sensitivity
     - within 10 %
     - 3.966 %
     - model, slow_cold ileak=0, model against extracted core
   * - 1616 e hit fires exactly once, 300 e never
     - 1 and 0
     - 1 and 0
     - hits, every corner
   * - False hits, 30 mV square ripple at 40 MHz
     - 0
     - 0
     - ripple, every corner
   * - Phase margin of the preamplifier loop
     - at least 60 deg
     - 84.22 deg
     - loop, fast_cold ileak=0, extracted core
   * - Trim search against the noisy model, 200 pixels
     - 0 pixels more than a step off (beyond the DAC's reach, not at code 0 or 15)
     - 0
     - model, every corner, model
   * - Self-checking logic bench, Icarus and Verilator
     - 0 errors
     - 0
     - logic, model
   * - Unknown outputs after reset, Icarus
     - 0 bits
     - 0
     - logic
   * - Setup and hold slack, slow and fast Liberty, 5 % derate
     - at least 0 ns
     - 18.52 and 0.1242 ns
     - flow, routed logic
   * - Routing and antenna violations
     - 0
     - 0
     - flow, routed logic
   * - ENC at 1 nA (stretch)
     - at most 90 e rms
     - 127.5 e rms, missed
     - noise, slow_hot ileak=1n, extracted core
   * - Dispersion after trim (stretch)
     - at most 50 e rms
     - 34.35 e rms
     - trim, tt
   * - Dispersion before trim (reported)
     - none
     - 142.3 e rms
     - trim, tt

.. image:: plots/pulse_corners.png
   :width: 640

.. image:: plots/enc_leakage.png
   :width: 640

.. image:: plots/trim_thresholds.png
   :width: 640

4.2 The project's own rows
^^^^^^^^^^^^^^^^^^^^^^^^^^

These rows and their limits are the project's, not the specification's.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Bench, corner
   * - Trim logic in d_cosim on the channel, against a deck search
     - 0 codes apart
     - 0 codes (run at 1 code; 0 codes at tt with the pixel at code 15)
     - cosim, every corner, extracted core
   * - Injections that the logic fires in d_cosim, against its search length
     - 0 apart
     - 0 at tt (new row)
     - cosim, tt
   * - Trimmed threshold on transistors less the model's, each of 30 samples
     - within half a DAC step
     - 0.443 steps (new row, run of section 5)
     - trim, tt, extracted core against the model
   * - Injected charge into the model against Cinj of the drawn size
     - within 15 %
     - 0.5435 %
     - model, fast_hot
   * - Injected charge for a nominal 1000 e
     - 850 to 1150 e
     - 908.1 to 1092 e
     - inject, every corner
   * - Start-up, output within 1 mV of its op
     - at most 150 us
     - 115.8 us
     - power, slow_cold
   * - Threshold shift, 0 against 10 nA
     - at most 60 e
     - 40.63 e
     - supply, slow_hot ileak=0
   * - Least saturation margin, vds - vdss, nine devices
     - at least 0 V
     - 8.9 mV
     - loop, fast_cold ileak=0, sat_xm1
   * - Hits of 5, 20 and 80 ke, then 1616 e 1.5 us after each pulse
     - one pulse each
     - one pulse each, on the schematic; on the extracted core the 80 ke case
       gives none at tt
     - recovery, tt, slow_cold and fast_hot, ileak=10n (schematic)
   * - Output deficit at that 1616 e hit (goal 5 mV)
     - none
     - 9.9 mV after 80 ke
     - recovery, slow_cold ileak=10n (schematic)
   * - Hysteresis from static sweeps of VTH (reported)
     - none
     - 200 e at slow_cold, 222 e at tt, 249 e at fast_hot
     - hits, tt and slow_cold ileak=10n, fast_hot ileak=0 (schematic)
   * - Mean threshold after trim (reported)
     - none
     - 1060 e
     - trim, tt

4.3 Leakage slew
^^^^^^^^^^^^^^^^

A leakage that rises too fast drives the output up until the slow loop
catches it and fires the pixel once. The table below gives the false hits
while the leakage rises linearly from 0 to 10 nA, from `make leakage-slew`
(bench leakage_slew, configuration islet, tt, commit 5122049, extracted core
without the saturation clamp). A run on the schematic with the clamp gave
the same counts. The fastest ramp without a false hit is 200 us (50 pA/us).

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
