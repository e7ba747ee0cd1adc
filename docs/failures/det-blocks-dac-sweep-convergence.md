# det_blocks: the operating point and a dc sweep of det_dac's codes did not converge

Symptom: benches/det_blocks.sp with det_cds, det_dac and det_chop added: every operating point
went through failed gmin and source stepping to the transient op (about 25 s each), and a dc
sweep of the trim code (bits from B sources of a swept voltage) stopped with "Timestep too
small; vcode = 1: trouble with node iref" (later at 45.625 with smoothed bit edges).
Cause: det_cds's held gates and its dummies' plates are nodes on capacitors and off switches
alone; with rshunt = 1e12 the operating point's matrix is near singular, and a full-rail bit
step from one sweep point to the next does not converge from the last point.
Fix: rshunt = 1e10 in det_blocks (1e11 still failed; 55 pA at 0.55 V, a 2 mV/ns common-mode droop
on det_cds's 27 fF, which cds_att, read on a difference 3 ns after a step, does not see), and the
DAC's law from 30 codes in 0.7 ns slots of the transient (every carry 2^b - 1 -> 2^b and its
mirror, both ends, a few between), read 0.6 ns into each slot, in place of the dc sweep.
The detector's transients keep rshunt = 1e12 (the vote's held gates need it: 0.5 pA).
