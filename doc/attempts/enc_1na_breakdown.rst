..
   ===========================================================================
   enc_1na_breakdown.rst : the 1 nA ENC broken down by device
   ===========================================================================

The 1 nA ENC by device
======================

The stretch row enc_1na asks for at most 90 e rms at 1 nA. The noise of each
source was integrated over the output and divided by the peak of one
electron, on the extracted core at slow_hot, the row's worst corner, with
`make noise-devices` (bench noise_devices, configuration islet, commit
c3079b7). Its total, 136.1 e, is the noise bench's figure at the same
corner. The sources are grouped by schematic device (the extracted core
names each finger X0, X1 and so on, and the run's cells.spice maps them to
their nets) and add in quadrature.

.. list-table::
   :header-rows: 1

   * - Source
     - Share (e rms)
   * - XPS, Krummenacher source device
     - 72.0
   * - XM1, input device (two fingers)
     - 69.2
   * - XKR, VREF-gated pair device
     - 50.9
   * - XM3, PMOS load (ten fingers)
     - 42.5
   * - XK1a and XK1b, Krummenacher tail
     - 41.2
   * - XPC, cascode of the source device
     - 28.3
   * - Sensor shot noise at 1 nA
     - 27.5
   * - XKO, output-gated pair device
     - 24.7
   * - Every other source
     - 17.0
   * - Total
     - 136.1

The Krummenacher's own devices (XPS, XKR, the tail, XPC and XKO) give 104 e
together, more than the row allows, and their noise is set by IK and by the
slow loop that draws IK/2 plus the leakage through XPS. The input device and
its load give 81 e. The floor of this architecture at 1 nA is therefore the
Krummenacher at IK = 10 nA. Halving IK (attempt 1) slowed the feedback and
raised the total, a smaller Cf (attempt 2) and more output load or a longer
source device (attempt 3) each left it above 120 e. The breakdown names
the devices that a fourth attempt would have to quieten by more than a
factor of two at once, which the three recorded attempts show is out of
reach without a change of the feedback itself (for example a Krummenacher
whose source device sees only the leakage, not IK/2).
