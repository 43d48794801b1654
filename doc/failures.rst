..
   ===========================================================================
   failures.rst : design failures met on the way, with cause and fix
   ===========================================================================

ISLET design failures
=====================

Each entry gives what was seen, its cause and the fix. Figures of a first cut
come from ngspice runs of the first hand-written netlists at tt, before the
schematics were drawn. All others come from the benches of signoff/islet.toml
at the corner named, unless the entry names another run: on the schematic
netlists in entries 1 to 12, and with the core extracted from its layout
(the other cells on their schematics) in the figures that entries 13 to 17
give for the design as it now stands.

1. Discriminator tail without a bias
------------------------------------

In the first cut the channel kept hit high at the operating point. The tail gate of the
discriminator pair was drawn on a net of its own instead of the bias diode,
so the tail carried 30 nA in place of 2.5 uA. The gate was joined to idisc.

2. Input cascode bias too low
-----------------------------

In the first cut, with a 0.3 um by 4 um cascode bias diode, the cascode gate sat at 0.29 V, the
input device was driven into triode and the loop settled with the input at
AVDD. The diode was made 0.15 um by 16 um, which gives about 0.42 V at tt and
tracks the input device over the corners.

3. VREF at the replica plus 0.2 V
---------------------------------

On this kit the lv NMOS carries 5 nA at a Vgs of only 0.05 V (fast_hot) to
0.3 V (slow_cold), far below the 0.36 to 0.5 V of the input device. With VREF
0.2 V above the input, the VREF-gated device would sit with a negative
drain-source voltage. The offset was set to -20 mV, which gives the tail
0.23 V and the VREF-gated device 0.155 V at fast_hot before the rails move,
and at least 0.17 and 0.155 V with them moved (loop bench, every corner).

4. gm/gds of 1000 is out of reach on single devices
---------------------------------------------------

In weak inversion the lv NMOS shows gds/Id of 0.4 to 1 per volt at any length
from 2 to 40 um, so gm/gds stays between 30 and 90. The tail, the IK/2 source
and its mirror therefore could not reach the rule of 1000 that the supply
budget assumed. A first cut with a plain IK/2 mirror (tt) moved the baseline by
0.76 mV (about 36 e) for the 35 mV rail shift, and its mirror alone gave 30 %
more than IK/2. The IK/2 source is now copied from a replica tail whose drain
is held at the real tail's voltage by a replica device gated by VREF, so an
AGND step changes both tails alike. The supply shift is 12 to 34 e over the
corners (supply bench).

5. PMOS load ratio
------------------

In the first cut a 1:10 load mirror of a 0.25 um reference against a 2 um load gave 6.6:1,
which left the input device at 5.3 uA. The load is now ten fingers of the
0.5 um reference, and the input device carries 8.06 uA at tt.

6. Output load and open-loop gain
---------------------------------

In the first cut, Krummenacher pair gates of 0.3 um by 20 um put 24 fF on
the output (tt). They
were cut to 0.15 um by 12 um (8 fF). The open-loop gain, estimated from the
devices' gm and gds in an op at tt, stays near 150, not 300, because the short input device has a gm/gds near 8 and the cascode's
output resistance is limited by its 0.2 to 0.3 V of drain-source voltage
under an output pinned near the input's own level. The charge sensitivity
is still 133 to 150 mV/fC over the corners (pulse bench).

7. Hysteresis twice the target
------------------------------

A hysteresis current equal to the stage-2 unit (0.1 uA) gave about 520 e of
hysteresis (twice the 126 e DAC step per 48 nA, from a code scan at tt), so a trim code below 4 left the comparator bistable at its
operating point. The hysteresis device now has twice the length, for about
50 nA.

8. Trim search with a pixel that idles high
-------------------------------------------

At low codes some mismatch samples have their threshold inside the
hysteresis above the baseline, so hit is high before any injection. The
first search counted such a trial as no hit and dropped the bit, which left
four pixels at code 0. A pixel whose hit is already high now counts as
firing, as it would to a counter.

9. Injected charge from a held source
-------------------------------------

Integrating the current of the 0.45 V source that held the injector output
gave 697 to 1019 e over the corners, and 879 e at tt with a finer time step.
The bench now holds the node with an ideal charge amplifier of 10 fF feedback
and reads the step of its output, which gives 908, 1000 and 1092 e at
fast_cold, tt and slow_cold, as the cap_cmim corners predict. The typical
Cinj is 2.34 fF, and 1000 e need a 68.5 mV step.

10. Loop probe driven by the sensor
-----------------------------------

The first loop run gave node voltages of 10^7 V. The sensor's hit source
carries an ac magnitude of 1 for .noise, which excited both copies of the
opened loop. The ac magnitude is now the parameter sensor_ac, 0 outside the
noise and ripple benches.

11. Conditional lag of the integrating loop
-------------------------------------------

Below the slow path's zero the loop is a double integrator, so its lag
reaches 164 to 170 deg between 1 and 100 kHz while the loop gain is in the
thousands (loop bench worst_lag_deg, tt). It never reaches 180 deg, and the
margin at the crossover (14 MHz at tt) is 101 to 114 deg over the corners. A large
hit that collapses the Krummenacher gm could still ring; no bench drives the
loop that hard yet.

12. ENC at 1 nA above the stretch limit
---------------------------------------

At 1 nA the ENC is 120 to 145 e over the corners against the 90 e of the
stretch row (noise bench). Halving IK to 5 nA, the bias change that the
budget named for it, raised the ENC at tt from 130 to 134 e, so at 1 nA the
shot noise is not what limits the channel. The noise has not been broken
down by device yet. The row stays printed as missed.

13. A large hit blinded the pixel
---------------------------------

On the first cut at tt and 10 nA, a 1616 e hit 2 us after a 20 ke hit gave
no pulse (recovery deck with ngspice on the first-cut schematic netlist,
outside signoff). The 20 ke hit clips the output for about 0.6 us, and the
pair steers fully, so the slow node fell by 8.5 mV while the slow loop's time
constant was 1 to 3 us. On release the source device gave the charge back:
the output sat 21.6 mV below its baseline at 1 us and 14.6 mV below at 2 us.
The second hit then crossed VTH by 9.6 mV for about 45 ns, but the
discriminator's dn node started 75 mV below its idle level (0.19 against
0.265 V), and its gain stage fell only to 0.91 V, so hit never rose. At the
baseline a 1000 e hit needs about 8 mV over VTH at its peak to fire.

The slow-node capacitor was raised from 0.38 to 1.5 pF, which cuts the
wind-up four times, and the output now sits 2.7 to 5.3 mV below its
baseline before the second hit (recovery bench deficit_mv, every corner and
both leakages). The recovery rows are met at every corner and both
leakages (signoff run, configuration islet, extracted core). Start-up
became slower: the output settles within 115 us at slow_cold (power bench).

14. Cascode bias that did not track the input device
----------------------------------------------------

The first cut's cascode bias diode (0.15 um by 16 um) left the input device
31 mV inside triode at fast_cold (loop bench saturation margin, first-cut
schematic). On a first resize it held the device's drain at 0.096 V at
fast_cold and 0.187 V at slow_hot, while the device's vdss spans 0.11 to
0.15 V (op of the channel with ngspice on a scratch netlist, outside
signoff). Shorter and narrower diodes kept the wrong process trend. The diode is now
0.6 um by 68 um in strong inversion, the input device has 1.2 um fingers,
which lift the input node by 28 mV at fast_hot (the same kind of op), and
the cascode is 24 um wide for a lower vdss. The input node is the budget of the Krummenacher stack and the
output node that of the input stack, so the margins stay small: 9 mV for the
input device at fast_cold and 13 mV for the cascode at fast_hot (loop bench,
extracted core). With the rails moved by 35 mV at fast_hot the cascode sits
19.7 mV inside triode (loop bench sat_xm2_worst_v, extracted core).

15. Source device in triode
---------------------------

The PMOS source device XPS sat 5 mV inside triode at tt and 32 mV at
fast_cold on the first cut (review finding R14 and the loop bench on the
first-cut schematic), because its cascode bias diode XP3 (0.15 um by 40 um)
left it only the difference of two Vsg. XP3 is now 80 um long, and
XPS keeps at least 42 mV over vdss (loop bench, extracted core).

16. Wide Krummenacher devices moved the baseline with leakage
-------------------------------------------------------------

Widening the pair to a single 1.35 um by 12 um device for matching made the
baseline move by 2.3 mV between 0 and 10 nA at slow_hot, about 95 e, against
0.94 mV for the 0.15 um device (op of the channel with ngspice on a scratch
netlist, outside signoff). The slow node moves by about 100 mV over the
leakage range, and the wide device's drain moves its current more. Narrow
fingers keep the small shift but lose Vgs, which the fast_hot headroom rows
need. The pair and its replica are now two 0.15 um by 16 um fingers each,
and the leakage shift is 41 e at slow_hot (supply bench, extracted core).

17. Operating points that failed after a reset
----------------------------------------------

With the resized core, some ops after `reset` failed in every stepping and
ended in NaN ("trouble with node ipa"), at single mismatch samples and at
some crossings, and other ops converged to the comparator's balanced point,
so that the transient started with hit high and the trial was void. More
iterations (itl1, itl6) or `noopiter` fixed some cases and broke others.
Every deck now skips the direct solve and lets the transient fallback run
for 1 ms (`optran`), starts the solve from the comparator's idle state
(`.nodeset` on hit), and every run has a 1 Tohm shunt on each node
(`rshunt` in the configuration's options). Over 33 hard cases (the recovery
deck at the five corners and three crossings, on the resized netlist and on
a variant with a smaller Cf, and 20 mismatch samples of a threshold
bisection) no op then failed (ngspice on scratch netlists, outside signoff).

18. The model read the gain 18 % low with Cf as its only feedback
-----------------------------------------------------------------

A first model with the block runs' Cf (5.6 fF), amplifier and lagged
Krummenacher return crested at 122 mV/fC at tt, against 148.6 mV/fC on the
channel (prototype of the model equations in Python, outside signoff). The
block run that drives fb shows why. At 100 MHz the input moves by 3.8 fF of
fb's charge, not 5.6 fF, so the Krummenacher carries about -1.8 fF from fb
to the input besides Cf. The model now takes that feedthrough (c_x) from the
same run, and its gain lies within 1.0 to 3.9 % of the channel's at every
corner and both leakages (model bench).

19. Rough noise crossed the trip too often
------------------------------------------

With the model's noise as a first-order random process, half of the
injections of a 1000 e trip fired at 880 e (occupancy runs of the model's
testbench at tt parameters, 200 injections a point, outside signoff).
Such a process has no derivative, so it crosses a level many times near the
pulse's top. Shaped noise is smooth. The noise now passes through two equal
lags, whose correlation time is that of the model's own pulse, and the
half-occupancy point lies 25 to 60 e below the noiseless trip over the
corners (model bench, noise_offset_e).

20. The four-bit search left pixels more than a step from the charge
--------------------------------------------------------------------

Keeping a bit while more than half of the injections hit leaves the
threshold up to one step below the charge, and the decision noise of 64 or
256 injections carries pixels past that step. In the model bench, 17 to 25
of 200 pixels a corner failed, each pixel's half-occupancy threshold then
taken from its own bisection of 200 injections a step (failure 22). The logic now measures the code next to its
result as well and keeps the one whose occupancy lies nearer half, which
puts the threshold within half a step of the charge and mends a wrong last
bit. One pixel at fast_hot still failed after a wrong first bit, so the two
high bits take 128 injections (was 64), and the search takes 1024 injections
at 1 us.

21. The DAC step shrank at the cold corners
-------------------------------------------

With a fixed itdac the DAC step was 51 e at slow_cold and 80 e at fast_hot
(model bench). The discriminator pair runs in weak inversion, so its gm
falls as 1/T and a fixed current moves its trip by a step that grows as T.
At slow_cold the range above code 8 (7 steps) was 357 e, 2.5 times the raw
spread, and 3 of 200 pixels ended at code 15 more than a step from the
charge. A current proportional to T, tried first, made it worse (43 e at
slow_cold). The bench's itdac now falls as 1/T, as a VBE/R reference nearly
does, and the step lies between 60 and 71 e at every corner.

22. The model bench's own threshold estimate failed a pixel
-----------------------------------------------------------

Each pixel's half-occupancy threshold was first found by a bisection of 200
injections a step, whose own error of 10 to 30 e failed one pixel at
fast_cold. The offset between the half-occupancy and the noiseless
threshold is set by the noise and the pulse, and is the same for every
pixel. It is now measured once a run, with 2000 injections a step, and taken
off each pixel's noiseless threshold.

23. The slow node wound up behind a clipped output
--------------------------------------------------

After an 80 ke hit the output clipped for about 2.4 us, and the 1616 e hit
placed 1.5 us after the first pulse fell gave no pulse, with the output
23.2 mV below its baseline as it arrived (recovery bench, configuration
islet, tt, 10 nA, extracted core without the clamp, commit 5122049). While
the output is clipped, the output-gated device XKO is driven into triode
and carries the whole tail, about 1.3 IK at the raised tail voltage, while
XP1 returns IK/2. The slow node fell 11 mV during the pulse, and the source
device then pulled the output down for tens of microseconds.

A saturation clamp was tried that returns one tail unit into the slow node
while the output lies more than about 0.15 V above VREF. It is a pair (XC1 on the
output, XC2 on VREF) on a tail unit XKC like XK1a, whose output side carries a
diode XCD for its offset and a PMOS mirror (XPM, XPN) into the slow node. At
the baseline it passes about 40 pA, which moves the baseline by 0.5 mV. On
the schematic the deficit at the second hit is 1.0, 1.3 and 6.4 mV after
5, 20 and 80 ke at tt and 10 nA, 0.5, 0.9 and 4.9 mV at tt and 0 nA, and
0.7, 0.4 and 5.7 mV at fast_hot and 10 nA, 1.0, 3.0 and 9.9 mV at
slow_cold and 10 nA, and every hit fires once
(recovery bench, --schematic, commit 5122049). A clamp of 1.5 units left
the operating point with the output latched at the rail (a scratch run at
tt), since the clamp then outweighs the tail, so one unit is kept and the
80 ke case stays above the 5 mV goal. A mirror of 0.3 by 1 um made the
power bench's operating point fail at slow_cold. With 0.3 by 2 um it
converges, and the output settles within 130.7 us (power bench,
--schematic, slow_cold). Once drawn, the clamp latched the output at
slow_cold and was left out (failure 34).

24. A short hit needs several millivolts of overdrive
-----------------------------------------------------

A 1616 e hit 1.5 us after a long pulse crossed VTH by several millivolts
and gave no pulse at tt. At the baseline a 1000 e hit needs 6.3 to 7.6 mV
over VTH at its peak to fire, and after an 80 ke hit 7.8 mV (ngspice on a
copy of the recovery bench's run deck at tt and 10 nA, schematic netlists
of the landed design, outside signoff). The node that is not restored is dn,
the drain of the mirror load's output side. At the baseline it sits in
triode, about 0.27 V, and follows the pair's common source, so it started
at 0.215 V with the output 24.5 mV low, while the bias lines idisc, idisc2
and itdac were within 0.3 mV of their rest values. The gain stage turns
only once dn has risen to about 0.6 V, and a hit of 50 ns must slew dn over
that span with the small difference current of a few millivolts. The
discriminator itself keeps no memory of the pulse, so the fix is the clamp
of failure 23, which removes the output's deficit and with it dn's offset.
25. The resized core failed LVS against its old drawing
-------------------------------------------------------

After XM1, XM2, XM5 and XP3 were resized on the schematic, the core's
configuration failed LVS on those four devices. The units table now gives
their new sizes. The twelve-finger cascode made the front stack 8.3 um
taller, so the front was lowered to the load's row and the discriminator
stacks raised by 2.4 um. The shorter XP3 moved the long stack's middle, and
its icas gate track then met the Krummenacher pair's agnd track; the
script's own track check stopped it, and the long stack now starts at 1 um.

26. Two fault patches no longer applied
---------------------------------------

The Krummenacher swap and the load-gate patches carried context lines of the
old units table, capacitor table and XM5 sizes, and `git apply --check`
refused both. signoff's fault run still applied the swap with a fuzz of two
lines, so its pass did not show the stale patch. Both patches were made
again on the redrawn core, and each change to the layout script's tables is
now followed by `git apply --check` on the patches.

27. A lower W/L on the Krummenacher pair cost the phase margin
--------------------------------------------------------------

To give the input stack headroom, the pair devices XKR, XKO and XKP were run
at a lower W/L, which raises the VREF-gated device's Vgs. Each form tried
lagged the fast return: 0.15 um by 32 um (a fourfold drop at the same area)
gave 35 mV more for XKR at fast_hot but a phase margin of 40 deg at
fast_cold and 47 deg at fast_hot, and 0.3 um by 64 um gave 65 mV but a loop
that crossed unity with 263 deg of lag at tt (loop bench on the schematic
with those sizes in an uncommitted copy of ca7f7d6, one run a corner). The pair kept its sizes (two 0.15 um fingers, 16 um). The
headroom came instead from a narrower input device (1.8 um, was 2.4 um),
whose Vgs rises faster than its vdss, and a wider cascode (48 um, was 24
um), whose vdss falls.

28. A diode on a fixed current could not track the input device's vdss
----------------------------------------------------------------------

The cascode gate came from a strong-inversion diode on a fixed 0.1 uA, and
XM1's drain then sat 9 mV (fast_cold) to 44 mV (slow_hot) above its vdss.
A replica of XM1 under a replica of XM2, gated as a wide-swing bias, spread
over 130 mV across the corners, since the short-channel replica follows
the process while vdss barely does. Of some sixty long diodes and currents
swept on the schematic (outside signoff), none on a fixed current held
XM1's margin within 25 mV from fast_cold to fast_hot, because the diode's
overdrive grows with temperature faster than vdss. On a current that falls
as 1/T, a 1.2 um by 48 um diode holds the margin within about 9 mV over the
five corners, 29 to 37 mV at nominal bias (loop bench, schematic, commit
4a3e58c). The bench's icas now comes, like itdac, as a periphery VBE/R current
would.

29. Behavioural 1/T currents ended the loop bench's op in NaN
-------------------------------------------------------------

With icas from a behavioural current source of 1/T, the loop bench's op
failed at some corners and bias scales: gmin stepping ended with every node
at NaN, and the transient fallback could not start from there. A plain
current source in its place converged. A voltage-controlled source driven
from a behavioural 1/T node failed elsewhere, and a transient op alone
converged only with 100 to 200 ns steps, at 50 s a run. itdac and icas now
come from 100 V through resistors with a temperature coefficient of 1/300 K,
silent in .noise, which gives the same 1/T current within 0.5 %, and the
30 loop runs a corner set converge by stepping in 43 s on 4 cores.

30. The narrower input device took the source cascode's headroom
----------------------------------------------------------------

Narrowing XM1 to 1.2 um raised the input node by about 30 mV, which came out
of XPC, the cascode of the Krummenacher's source device. Its drain is the
input node, on AGND, while its gate is referenced to AVDD, so with the rails
moved it also loses 50 to 60 mV. At slow_hot with no leakage its margin
fell to 23.5 mV, and -27 mV with the rails moved. XM1 was set to 1.8 um,
and the cascode's gate diode XP3 shortened to 72 um (was 80 um), which moves
12 mV from the source device XPS, whose least margin is at fast_cold with
10 nA, to XPC. An NMOS-referenced gate for XPC, which would have kept XPC
clear of the rails, spread its margin by over 300 mV across the corners.

31. The model's DAC step was not the step that pulses see
---------------------------------------------------------

The model bench took the DAC step from DC sweeps of VTH at codes 0, 8 and
15, while a pulse needs a larger step to trip the discriminator, and the
step grows with the code. At tt the DC sweeps gave 66.4 e, and pulse
thresholds on transistors give 72.3 e below code 8 and 78.1 e above (model
bench at tt). In the review's runs the trimmed threshold on transistors lay
up to 81 e above the model's prediction, the most at high codes (ISLET
design review, section 5). The model now takes two steps, below and above
code 8, from bisections of the hit charge at codes 0, 8 and 15, and the
trim bench compares each sample's trimmed threshold with the model's. On 5
of 30 samples at tt the trip at code 0 lay below the baseline at the fixed
VTH, so the first 30-sample run found no bracket there. The lowest code
that trips above the baseline now takes its place.

32. The model bench ran its blocks at 10 nA for both leakages
-------------------------------------------------------------

model_blocks.sp set its own ileak of 10 nA, so the model_gain row at 0 nA
used the Krummenacher parameters of 10 nA. The block deck is now composed at
the row's leakage. At tt and 0 nA the slow loop's rate falls from 2.52e5 to
2.04e5 1/s, and the gain error from 2.95 to 2.79 % (model bench).

33. The logic bench judged the noiseless threshold
--------------------------------------------------

The logic bench checked each pixel's noiseless threshold within a step of
the charge, while the search aims at half occupancy, about 35 e lower. A
code one step low could pass and a right code could fail. The bench now
measures the offset between the two once, with 500 injections a step, and
judges the half-occupancy threshold within the step on the code's side, as
the model bench does.

34. The saturation clamp latched the output at the rail at slow_cold
--------------------------------------------------------------------

The clamp of failure 23, once drawn, matched in LVS, but the core's own row
gave 0 mV/fC at slow_cold with 0 and 10 nA of leakage, on the extraction
and on the schematic alike (core bench, configuration islet_core, signoff
run and signoff sim with --schematic, commit edf6ef8 of the drawing). The
operating point, which ngspice found only through its transient fallback,
held the output at the 1.08 V rail with the slow node at 1.05 V and the
clamp conducting. There the mirror's unit into the slow node outweighs what
the starved output-gated device draws, the slow node rises to AVDD, the
source device is cut off and nothing returns the input, so the state holds.
A clamp of 1.5 units had met the same state at tt. The clamp is left out of
this landing, the drawing without it stands, and the 80 ke recovery row is
pending. A clamp must return less than the output-gated device's clipped
current at every corner and bias, which a fixed fraction of a tail unit
does not guarantee.
