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
The same in the detector bench (notar/detector.py): its ac of the eight codes failed its operating
points ("AC operating point failed", det_ac.log) until it got rshunt = 1e9 as the lane's ac has;
a calibration vote at trim 127 (tt) failed its operating point at rshunt = 1e12 (gmin, source
stepping and the transient op), so every vote now runs at rshunt = 1e10 (VOTE_RSHUNT). That shunt
is not in the product: it adds about 0.45 mV at tt to the zero-energy A/B residual at det_cmp
(0.09 mV at 1e12, 0.55 mV at 1e10), the same in the calibration and the cases, so the trim takes
it out; a 1e12 run that converges would be the cleaner figure.
