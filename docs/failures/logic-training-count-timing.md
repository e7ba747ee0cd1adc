# Logic missed 625 MHz in the training's count path

Symptom: the logic through the stock ASAP7 flow's synthesis and floorplan (CORNER = WC, clock
1600 ps, no derate; a trial run, not the project's flow bench) gave a worst slack of -761 ps
(shortest period 2.36 ns) on thr_train's ones counters, 782 endpoints failing.

Cause: one clock held the whole count of a step: the window of decisions (settle + N against
the decisions seen, two 13-bit subtractions and clamps), the 16-bit mask, three 16-bit
popcounts and the 12-bit accumulation; the 2/3 rule divided by 3 in one combinational step, and
the PRBS7 checker added its popcount of wrong symbols to a 32-bit counter in the same clock.

Fix: thr_train keeps a count of decisions still to skip and still to count (no wide
subtraction), and counts in three stages (window bits and mask, popcount, accumulation); the
2/3 rule takes three clocks (|med - off|; multiply by 683 and shift by 11, exact for every
code; add and clamp). The checker registers its count of wrong symbols before the counters. The
falling-edge capture of deser2 lost its reset (a data flop), which removed a half-cycle
recovery path from the reset tree. The same trial run then gave a shortest period of 1.34 ns
at WC, and the logic bench and the reset test passed unchanged.
