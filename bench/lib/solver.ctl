* ------------------------------------------------------------------------------
* solver.ctl : operating-point settings shared by the decks
* ------------------------------------------------------------------------------
* The op skips the direct solve, after which every stepping failed at some
* crossings, and its transient fallback runs 1 ms so that the 0.5 pF bias
* pads settle. Both hold across reset.

optran 0 1 1 100n 1m 0
