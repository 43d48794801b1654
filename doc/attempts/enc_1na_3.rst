..
   ===========================================================================
   enc_1na_3.rst : third attempt at the 1 nA ENC stretch row
   ===========================================================================

Attempt 3 at enc_1na: more output load, less source-device noise
================================================================

Two more changes named by the noise budget were tried on the resized
schematic.

More load on the output narrows the noise bandwidth of the series part. A
cap_cmim of 6 um by 6 um (54 fF) was added from the output to AGND in the
channel and in the loop bench's open copy. The runs were
`signoff sim signoff/islet.toml noise loop -j 2` on a copy of the project,
schematic netlists, against the same run on an unchanged copy:

.. list-table::
   :header-rows: 1

   * - Figure
     - As drawn
     - 54 fF on the output
   * - ENC at 1 nA (enc_1na, at most 90 e)
     - 125.7 e (slow_hot)
     - 126.5 e (fast_hot)
   * - ENC at 10 nA (enc, at most 200 e)
     - 153.6 e (slow_hot)
     - 157.4 e (slow_hot)
   * - Phase margin (stability, at least 60 deg)
     - 80.4 deg (fast_cold)
     - 61.6 deg (fast_cold)

The load slows the pulse as much as the noise, so the ENC does not fall, and
the margin shrinks toward the limit.

Less noise from the source device XPS was tried by doubling its length to
40 um, with its cascode bias diode XP3 lengthened to 160 um to keep XPS
saturated. In a run of the noise deck with ngspice on a scratch copy of the
netlist (tt and fast_hot, outside signoff), the 1 nA ENC rose from 117.5 e
to 121.6 e at tt and from 125.5 e to 131.6 e at fast_hot. About 45 % of the
source device's noise at 1 nA is its induced gate noise, which a longer gate
increases.

The breakdown leaves the input device's 1/f noise and the Krummenacher's own
shot-like noise, which is set by IK, as the floor. Halving IK was attempt 1.
No change tried here reaches 90 e, and the three attempts together show the
row out of reach with this architecture: the best figure is 123 e at 1 nA,
and the design keeps 125.7 e with Cf at 5.0 fF.
