..
   ===========================================================================
   enc_1na_2.rst : second attempt at the 1 nA ENC stretch row
   ===========================================================================

Attempt 2 at enc_1na: smaller Cf
================================

The noise breakdown by device at 1 nA (noise deck with ngspice's per-device
summary, resized schematic, tt and fast_hot) puts the input device first
(27 %, of which 38 % is 1/f), then the source device XPS (26 %), the
VREF-gated device XKR (13 %) and the load XM3 (13 %). The sensor's shot noise
is only 3 %. A smaller Cf lowers the series part, so XCF was drawn at 1.5 um
square (3.4 fF) in place of 1.83 um (5.0 fF), with nothing else changed.

The runs were `signoff sim signoff/islet.toml noise loop -j 2` on two copies
of the project at the same state, on the schematic netlists: one as it
stands and one with the smaller Cf. Worst over the five corners:

.. list-table::
   :header-rows: 1

   * - Figure
     - Cf 5.0 fF
     - Cf 3.4 fF
   * - ENC at 1 nA (enc_1na, at most 90 e)
     - 125.7 e (slow_hot)
     - 123.1 e (fast_hot)
   * - ENC at 10 nA (enc, at most 200 e)
     - 153.6 e (slow_hot)
     - 145.5 e (slow_hot)
   * - Phase margin (stability, at least 60 deg)
     - 80.4 deg (fast_cold)
     - 50.1 deg (fast_cold)

The 1 nA figure fell by 2 % only, and the loop lost 30 degrees of margin.
At fast_cold the crossover moved from 5.3 to 4.2 MHz, and the lag there grew
from 100 to 130 degrees (loop bench, worst_lag and loop_lag_unity). The binding stability row fails at fast_cold and fast_hot,
so Cf stays at 5.0 fF and the stretch row stays missed.
