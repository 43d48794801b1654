..
   ===========================================================================
   design_review.rst : review findings and the tests that cover them
   ===========================================================================

ISLET design review
===================

1. Findings of the plan review
------------------------------

The plan was reviewed before design work by reviewers who had no part in it.
The table below keeps each finding with its failing case, its severity, the
fix and the test or run that covers it. "Later" names the part that will
bring the cover where it does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A classic Krummenacher splits its pair 15:5 nA at 10 nA of leakage, so
       the baseline rises about 1900 e and one VTH cannot serve 0 and 10 nA.
     - high
     - Integrating Krummenacher: the output-gated device works against an
       IK/2 source and its drain is the slow node that drives the source
       device.
     - Rows hit_high, hit_low, gain and peaking at 0 and 10 nA; pulse bench
       baseline_mv at both; the project's goal on leak_shift
       (supply.leak_shift_e, at most 60 e).
   * - R2
     - The Krummenacher share of the supply shift is 58 to 67 e at
       gm/gds = 200.
     - high
     - The kit's lv NMOS reaches a gm/gds of only 30 to 90 in weak inversion
       at any length, so the rule of 1000 could not be met. The IK/2 source
       is instead copied from a replica tail held at the real tail's drain
       voltage by a VREF-gated replica device, and the source device has a
       PMOS cascode on a gate referenced to AVDD (see Design failures).
     - Row supply_shift at 0 and 10 nA at every corner, printed as a
       magnitude.
   * - R3
     - No fixed VREF keeps the tail and the VREF-gated device saturated at
       every corner.
     - high
     - VREF from a replica of one input finger at its current density. The
       offset is -20 mV, not +0.2 V, since the pair device's Vgs at 5 nA is
       only 0.05 to 0.3 V on this kit.
     - Loop bench vds_tail_v and vds_ref_v, the project's goals on
       krum_tail_vds and krum_ref_vds (at least 0.1 V, worst of nominal and
       moved rails).
   * - R4
     - Matched gates on the output put 75 fF there, and the gain falls to
       82 mV/fC.
     - high
     - Small gates on the output: Krummenacher pair gates of 1.8 um2 and
       discriminator pair gates of 3 um2 (8 and 10 fF of gate capacitance in
       an op of the first cut at tt; the whole output load was not
       measured); IK = 10 nA. The trim absorbs the
       larger raw spread.
     - Row gain at every corner and both leakages.
   * - R5
     - A CR-RC noise formula left out the load; the real total is 155 to
       170 e at slow_hot.
     - medium
     - ENC from .noise over the two-pole shape; the load gate is filtered by
       a MOS resistor and 0.2 pF to AVDD (pole at 97 kHz in an ac run of islet_preamp alone at tt, outside
       the benches).
     - Row enc at every corner; stretch row enc_1na printed.
   * - R6
     - The trim logic on a free-running clock draws about 36 uW.
     - medium
     - Clock gating with sg13g2_lgcp_1 outside a search.
     - Row power: the power bench adds the routed logic on the kit's
       transistor-level cells, idle with its clock gated and the clock
       running, 0.78 uW at tt (power bench, logic_uw).
   * - R7
     - A linear model misses the leakage-dependent tau_f and the pair's
       chord; model_gain fails at 10 nA.
     - medium
     - Model with the pair as a tanh, parameters from block simulations.
     - Row model_gain at every corner and both leakages (model bench), with
       the Krummenacher parameters from block runs at the row's leakage.
   * - R8
     - The raw spread was 205 to 220 e, and a 935 e DAC range clips one
       pixel in forty.
     - medium
     - DAC range set from the measured raw spread: 298 e rms raw (trim
       bench), and a step of 126 e, 1890 e over 15 steps (6.3 sigma), from a
       threshold scan over the codes at tt with a deck since removed.
     - Rows dispersion, dispersion_50 and dispersion_raw from the 30-sample
       trim run.
   * - R9
     - A bisection returns its end and a failed meas voids a run.
     - medium
     - Both ends tried first, no figure when they do not bracket, edges
       counted in the control block, zero printed as 0.
     - tests/run_tests.py: known answers, a window that does not bracket, a
       stuck output and missing inputs for edges, bisect, loopgain, settle
       and enc.
   * - R10
     - From a supply ramp the input takes 5 to 9 us to settle, so a short
       transient reads low power.
     - medium
     - 60 us from the ramp, power read over its last 5 us, and only once the
       output has stayed within 1 mV of the operating point.
     - Power bench settle_us (35 us at tt) and its settle check, with
       tests/cases/settle_two_bumps.sp.
   * - R11
     - 64 injections every 400 ns hold the baseline 230 e low.
     - medium
     - Injection period of 1 us and the slow loop in the model.
     - ``make train`` (bench train, tt, extracted core, outside CI): 64
       injections of 1000 e at 1 us with a 500 ns strobe. The plate's return
       injects the opposite charge, so the baseline before the last injection
       lies 0.57 mV above that before the first (0.34 mV on the first-cut
       schematic), and all 64 fire. Row trim_converges (model bench),
       whose model carries the slow loop.

2. Cases of the second review
-----------------------------

A second reading of the plan raised three cases. Each held for the plan and
is kept as a row of the project's own configuration; S2 and S3 were shown on
the channel, S1 by its analysis alone.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Without hysteresis, noise and ripple make a falling 1616 e hit cross
       the threshold again, and a silent transient cannot show it.
     - high
     - islet_disc steers about 50 nA between its load nodes with the output,
       so the trip level falls once hit is high. A 1616 e hit releases at
       about 550 e (hits bench return_e, tt), which holds the hysteresis and
       the comparator delay.
     - Own row noisy_hit: a 1616 e hit under 30 mV of ripple with a seeded
       input current noise sized from .noise fires exactly once, at every
       corner and both leakages. That is one seeded hit for each of ten
       runs, which cannot show a rate near 1 %, and the channel was never
       simulated without hysteresis, so the case is taken from its analysis
       and not from a run; no longer series of noisy hits has been run.
   * - S2
     - A Cinj drawn at half size would trim every pixel toward 500 e, and no
       row sees it.
     - high
     - The inject bench measures the charge that islet_inject delivers into
       a held input for a nominal 1000 e.
     - Own row inject_charge (850 to 1150 e) at every corner. The model's
       use of that charge, and mismatch samples of it, come with the model.
   * - S3
     - With 0.1 V on the tail at fast_hot, raising AGND by 35 mV moves the
       pair offset by about 350 e, and a signed shift passes a bare maximum.
     - high
     - Replica tail for the IK/2 source, VREF offset chosen for the stack,
       and shift_e printed as a magnitude.
     - Own rows krum_tail_vds_fast_hot (at least 0.20 V) and
       krum_ref_vds_fast_hot (at least 0.15 V) before the rails move; row
       supply_shift.

3. Findings of the review of the first cut
------------------------------------------

The first cut was run at eight crossings, its noise and threshold spread
were broken down by device, and the revised plan was read by a reviewer who
had no part in it. The table keeps each finding with the row or run that
covers it. Figures are from `signoff run` on configuration islet, with the
core extracted and the other cells on the schematic, unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - A 20 ke hit winds up the slow node, and a 1616 e hit 2 us later does
       not fire although its output crosses the threshold level.
     - high
     - Slow-node capacitor 1.5 pF (was 0.38 pF). The second hit had missed
       because it crossed VTH by only 9.6 mV for 45 ns with the
       discriminator's dn node 75 mV below idle (see Design failures).
     - Own rows recovery_big and recovery_next (recovery bench) at every
       corner and both leakages: one pulse each.
   * - R13
     - After a reset the op fails at ss, 1.32 V, -20 C, 10 nA, and hits and
       supply print nothing.
     - medium
     - `optran` with a 1 ms fallback in every deck, a nodeset on hit, and a
       1 Tohm rshunt in the configuration's options (see Design failures).
     - Every bench at the eight crossings, doc/crossings.rst.
   * - R14
     - The input device and the source device leave saturation at the
       fast crossings.
     - medium
     - Cascode bias diode in strong inversion, narrower input fingers, a
       wider cascode, and a longer bias diode for the source device's
       cascode.
     - Own rows sat_xm1 to sat_xdt (loop bench, vds - vdss from shadow
       copies of each device) at every corner and both leakages, at
       nominal rails. The worst with the rails moved is printed as
       sat_*_worst_v.
   * - R15
     - The 0.1 V goal passes a VREF-gated device in triode.
     - medium
     - Headroom judged as vds - vdss beside the 0.1 V goals, which stay.
     - Own row sat_xkr, and the goals on krum_tail_vds and krum_ref_vds.
   * - R16
     - Start-up outruns the power bench's window at the slow corners.
     - high
     - The power bench runs 300 us, at least twice the slowest settling
       (115 us at slow_cold).
     - Own row startup (settle_us at most 150 us) at every corner; the
       power row at tt.
   * - R17
     - The trim bench types in VREF and VTH from a tt run.
     - medium
     - The trim bench derives both from the VREF generator and the hits
       bench's bisection, on a run with the nominal model libraries, before
       each sample.
     - Trim bench (vref_v, vth_v) and the reported row trimmed_mean.
   * - R18
     - A nine-fold Krummenacher pair lags the fast return or loses the
       VREF-gated device's headroom.
     - high
     - The added area is spread over the pair (4.8 um2 each, two narrow
       fingers), the replica chain (40 um2 units) and the discriminator pair
       (12 um2 each), VREF moved to the replica less 45 mV. The DAC current
       stays at 24 nA: its step of 69 e at tt is a fifteenth of 6.5 times
       the 159 e raw spread of 28 samples (threshold at codes 0 and 15, and
       a threshold bisection over mismatch, both with ngspice on the
       resized schematic outside signoff). The raw spread fell from 298 to
       142 e (30 samples at tt). An earlier drawing, whose extraction
       numbered the devices otherwise and so drew other samples, gave
       169 e, so the 150 e target is not shown to be met (see the goal on
       dispersion_raw, at most 180 e).
     - Rows enc, stability, the headroom and saturation rows, dispersion
       and dispersion_raw; the goal on spec.dispersion_raw.
   * - R19
     - A lag-free Krummenacher return in the model reads the gain low.
     - high
     - A first-order lag in the model, fitted at each corner to the input's
       answer to a step on fb (29 to 32 ns).
     - Row model_gain at every corner and both leakages.
   * - R20
     - The slow-node capacitor on AGND cannot fail the ripple row.
     - high
     - The planted fault returns the load-gate capacitor (vpf) to AGND.
     - Fault fault_load_gate_cap on the ripple row.
   * - R21
     - The trim budget leaves out the search's own noise.
     - medium
     - 256 injections for the two low bits, then a rounding step (R24).
     - Row dispersion: the trim bench applies on transistors the code that
       islet_trim finds against the noisy model of each sample.

4. Findings of the model and the trim logic
-------------------------------------------

The model and the logic were run against the specification's rows before
they landed. The table keeps what those runs showed and what covers it.
Figures are from `signoff sim` of the model bench at the five corners, with
the core extracted, unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - With Cf as its only feedback the model crested 18 % low at tt.
     - high
     - The Krummenacher's feedthrough from fb to the input, -1.8 fF at tt,
       taken from the block run and put in the model's input node.
     - Row model_gain (1.0 to 3.9 %).
   * - R23
     - A first-order noise process crossed the trip too often, so half
       occupancy lay 120 e below the trip.
     - medium
     - Noise through two equal lags, its correlation time that of the pulse.
     - Test model_threshold_known (tests/run_tests.py) bounds the offset
       between the noiseless and the half-occupancy threshold.
   * - R24
     - The four bits leave the threshold up to a step below the charge, and
       decision noise failed 17 to 25 of 200 pixels a corner.
     - high
     - A rounding step measures the next code and keeps the one nearer half
       occupancy; 128 injections for the two high bits.
     - Row trim_converges at every corner; the logic bench's check of the
       injections in a search.
   * - R25
     - A fixed itdac gave a 51 e step at slow_cold, and pixels beyond the
       DAC's range failed.
     - high
     - itdac from the bench falls as 1/T.
     - Row trim_converges; the model bench prints step_e at each corner.
   * - R26
     - A search whose keep rule is inverted must not pass.
     - medium
     - The logic bench checks each pixel's code against its charge.
     - Fault fault_keep_rule on row logic_bench. Its first run showed the
       check comparing a threshold with itself, which was mended before
       landing.
   * - R27
     - A Cinj drawn at half its size must move a figure of the model.
     - high
     - The model bench compares the injected charge that it takes into the
       model with Cinj (vcal_hi - vcal_lo) of the drawn size at the corner.
     - Fault fault_cinj_half on the own row inject_model (at most 15 %).

5. Findings on the landed channel
---------------------------------

The landed channel was reviewed again by reading its sources and with runs
outside the project, and the plan for the pixel and the column was read
against the budgets. The table keeps each finding with what now covers it.
Figures of R28 to R33 and R45 are from `signoff sim` of the benches named,
on the schematic netlists at commit 4a3e58c, and those of R34 to R39 and R41
from `signoff sim` at tt on the extracted core of the earlier design (commit
ca7f7d6), unless named otherwise. Section 6 gives the input stack's budget.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - The cascode gate came from a diode on its own current, so icas at 0.9
       put XM1 1.5 mV into triode at fast_cold, and icas at 1.1 left XM2
       -31.7 mV with the rails moved at fast_hot.
     - high
     - Headroom first (section 6), then a 1.2 um by 48 um strong-inversion
       diode on a current that falls as 1/T, which holds XM1's drain 29 to
       37 mV over its vdss at the five corners (failure 28). A replica
       stack of XM1 under XM2 was tried and spread its margin over 130 mV.
       One parameter, bias_scale, moves every bench bias current.
     - Rows sat_xm1 to sat_xdt at bias_scale 0.9, 1.0 and 1.1, every corner,
       both leakages.
   * - R29
     - Saturation was judged at nominal rails only and without mismatch.
     - high
     - The moved-rail figures became rows, and the loop bench runs over the
       mismatch samples.
     - Rows sat_*_moved (0.9 to 1.1, every corner, both leakages);
       sat_mismatch (least of the nine with the rails moved, 30 samples at
       tt); sat_nominal with its goal of 30 mV.
   * - R30
     - The tail array ran D K0 K3 K1 K1 K2 K0 D, and the slow-node and fb
       MIMs lay over parts of matched arrays.
     - medium
     - XK2 and XK3 split into halves, the array drawn D K0 K1 K2 K3 K3 K2 K1
       K0 D, the slow-node MIM over the whole tail array, and Cf over no
       matched array.
     - LVS of islet_core (30 devices before the clamp), and the raw spread
       of the 30-sample trim run.
   * - R31
     - The hysteresis is estimated at 2.7 mV (about 110 e), under one ENC,
       and never measured. return_e mixes it with the comparator delay.
     - medium
     - The hits bench measures it from static sweeps of VTH (trip.ctl),
       200 to 249 e at slow_cold, tt and fast_hot on the schematic.
       Seeded noisy hits are not built yet.
     - Row hysteresis (reported), cases trip_known, trip_swapped,
       trip_twice and trip_missing. Rows noisy_low_once, noisy_high_once and
       noisy_high_fires stand in signoff/pending.
   * - R32
     - After a long pulse the output sits 23 mV low at tt and a 1616 e hit
       1.5 us later gives no pulse.
     - high
     - A saturation clamp that returns one tail unit into the slow node
       while the output is clipped was tried, and latched the output at
       the rail at slow_cold (failure 34), so it is left out. The
       discriminator's dn node follows the output's deficit (failure 24).
     - Rows recovery_first, recovery_next and recovery_deficit at 5, 20 and
       80 ke, and goals of 5 mV. The 80 ke row and goal stand in
       signoff/pending.
   * - R33
     - A leakage step of 0 to 10 nA within 1 us gives a false pulse.
     - low
     - The datasheet states the fastest ramp without a false hit.
     - make leakage-slew, recorded in the datasheet.
   * - R34
     - The model took its DAC step from DC trip sweeps of VTH, while pulse
       thresholds move 6 to 16 % more a code, and the trimmed threshold on
       transistors lay -8 to +81 e from the model's prediction.
     - high
     - Two steps, below and above code 8, from bisections of the hit charge
       at codes 0, 8 and 15 through bench/lib/bisect.ctl (72.3 and 78.1 e at
       tt, against 66.4 e from the DC sweeps). Where code 0 trips below the
       baseline, the lowest code that trips above it stands in.
     - Own row model_trim: every one of 30 samples within half a DAC step
       (trim.model_error_steps), and tests model_steps_known,
       model_zero_charge_known and model_offset_known.
   * - R35
     - The cosim row allowed one code, its noiseless injections never round
       up, and its pixel ended at codes 6 to 9 only.
     - medium
     - 0 codes. The injections that the logic fires are checked against the
       search length (12 when the bits end at 15, else 15). A second pixel
       is set half a step inside code 15 from bisections of VTH with the
       injector at codes 14 and 15.
     - Rows cosim_code (0 codes) and cosim_injections (0), and test
       cosim_figures_known.
   * - R36
     - model_gain at 0 nA used block parameters from 10 nA.
     - low
     - The block deck is composed at the row's leakage.
     - Row model_gain at both leakages (2.79 % at 0 nA and 2.93 % at 10 nA).
   * - R37
     - The model's noise correlation time is right only for white parallel
       noise, and the half-occupancy offset rests on it.
     - medium
     - Not taken from the .noise spectrum yet. The datasheet labels the
       offset (38.8 e at tt) as a model estimate with that assumption.
     - Datasheet, section 5.
   * - R38
     - The logic bench judged the noiseless threshold, about 35 e above the
       half-occupancy point that the search aims at.
     - medium
     - The bench measures the offset once with 500 injections a step and
       judges the half-occupancy threshold within the step on the code's
       side, with unequal steps below and above code 8.
     - Row logic_bench, where fault_keep_rule on a patched copy gave 10
       errors, and test logic_failures_known.
   * - R39
     - A hand-written converter of 329 lines turned the routed Verilog and
       SPEF into the power bench's netlist, untested.
     - medium
     - OpenROAD's write_cdl on the kit's CDL lists the instances.
       flow/cdl_netlist.py, which stays, checks each instance against the
       kit's SPICE cells, orders the ports and adds each net's SPEF
       capacitance, which CDL does not carry.
     - Row power (logic 0.786 uW at tt, unchanged) and test
       routed_netlist_known with twelve garbled inputs.
   * - R41
     - model/typical.par was typed in, and the model bench drew its pixels
       at a spread copied from a trim run.
     - medium
     - `make typical-par` writes the file through the model bench's writer
       with the command and commit in its header. The pixels are a fixed
       test population at the raw-spread goal of configuration islet (180 e
       rms, seed 7).
     - The make target, and tests model_spread_goal and
       model_parameter_file.
   * - R40
     - Figures in the supporting documents disagreed with the runs they
       named.
     - medium
     - Each figure names its run; figures of the earlier design name their
       netlist and commit.
     - The documents; doc/crossings.rst is not rerun on this design yet.
   * - R43
     - The kit's and the flow's folders were committed as fallbacks.
     - low
     - PDK_ROOT and FLOW_HOME come from the environment, and .ci/run and the
       Makefile stop with a message when one is missing.
     - .ci/run on a clean clone.
   * - R44
     - Skipped checks and missed stretch rows were written nowhere that CI
       prints.
     - medium
     - signoff/pending carries a comment block of the missed stretch rows
       with their best figures and attempts, and .ci/run prints the whole
       file. The datasheet names the checks that the drawn core did not
       have.
     - .ci/run's output; the datasheet.
   * - R45
     - A cascode bias cannot create the headroom that the saturation
       targets need at fast_hot with the rails moved.
     - high
     - Headroom was made first: a lower W/L on the Krummenacher pair lagged
       the fast return and cost up to 44 deg of phase margin (failure 27),
       so the input device was narrowed to 1.8 um and the cascode widened to
       48 um, and VREF moved 7 mV up (vref_offset -38 mV).
     - Section 6, and the rows of R28 and R29.
   * - R52
     - The power bench keeps its own bias currents, with icas at 0.1 uA, and
       the pin table gave the values from before the bias change.
     - high
     - Pin table corrected. The bench's own copy is still open.
     - Datasheet sections 2 and 7, no test yet.

6. Input stack budget
---------------------

The output is pinned to VREF on bench ground, while XM1's source, the input
node and the cascode diode follow the local AGND. XM1 and XM2 therefore share
VREF - AGND - vdss1 - vdss2, and the VREF-gated device XKR, on the same input
node, takes Vgs1 + VgsKR - VREF less its vdss. The sum, Vgs1 + VgsKR - vdss1
- vdss2 - vdssKR, is least at fast_hot. The table gives the margins (vds -
vdss) at fast_hot with 10 nA, nominal bias, from the loop bench on the
schematic at commit 4a3e58c, before and after the resize (the earlier design
from the same bench on its extracted core at commit ca7f7d6).

.. list-table::
   :header-rows: 1

   * - Margin at fast_hot (mV)
     - Earlier design
     - Now
   * - XM1, nominal rails
     - 39.3
     - 36.9
   * - XM2, nominal rails
     - 13.8
     - 42.8
   * - XKR, nominal rails
     - 30.2
     - 27.5
   * - Sum of the three
     - 83.3
     - 107.2
   * - XM2, AVDD down and AGND up 35 mV
     - -19.2
     - 9.7
   * - XM2, rails moved, bias at 1.1
     - not run
     - 7.0

Moving the rails takes 35 mV from XM2 alone, since the cascode diode and XM1
follow AGND. A 30 mV nominal margin on XM1, XM2 and XKR together with XM2 at
0 V or more with the rails moved and the bias at 1.1 needs about 30 + 42 +
30 = 102 mV, and the column's ladder drop of about 6 mV takes 6 mV more from
XM2. The sum of 107 mV leaves no room for all three at 30 mV, so XKR is left
at 27.5 mV and XM1 at 28.7 mV at tt (its least corner), and the goal on
sat_nominal (30 mV) is missed by 2.5 mV on the schematic. On the extracted
core (signoff run of configuration islet at commit c3079b7) the least nominal
margin is 25.6 mV, the source device XPS at slow_cold with 10 nA, and XKR
keeps 27.1 mV at fast_hot. A wider margin needs a higher
VgsKR, which on this kit costs the loop's phase margin (failure 27), or a
still narrower input device, which costs the source cascode XPC its margin
at slow_hot (failure 30). The second budget, AVDD - in - vdssPS - vdssPC, is
least at slow_hot with no leakage, where XPC keeps 70.7 mV nominal and
16.2 mV with the rails moved, and XPS keeps 30.2 mV at fast_cold with 10 nA.
