..
   ===========================================================================
   enc_1na_1.rst : first attempt at the 1 nA ENC stretch row
   ===========================================================================

Attempt 1 at enc_1na: IK halved
===============================

The stretch row enc_1na asks for at most 90 e rms at 1 nA. On the schematic
the noise bench gives 129.96 e at tt and 144.7 e at fast_hot with IK at
10 nA. The noise bench was run once more at tt and slow_hot with IK at 5 nA,
as the noise budget suggested, and gave 134.5 e and 141.0 e (signoff sim on
a copy of the deck with ikrum = 5n). Halving IK lowers the Krummenacher's
shot noise and slows the feedback, and the total rose at tt; which source
grew was not broken down. IK stays at 10 nA, and the row stays missed.
