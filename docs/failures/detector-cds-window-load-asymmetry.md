# Detector: det_cds loads the integrator differently in windows A and B

Symptom (design arithmetic, then det_blocks): with series capacitors Cs (24 fF) from the
integrator's outputs to det_cmp's gates, held on the trim DAC while det_smp = 1, the integrator
sees Cs to a low-impedance node in window A but Cs in series with det_cmp's gate in window B;
det_blocks' driven integrator read its window-B gain 0.80 / 0.98 / 0.70 % above window A's at
tt / ss / ff with a dummy of att Cs (21 fF), and about 6 % without one. VA - VB keeps that share
of the additive offset O at the integrator's output (sigma about 69 mV, +-200 mV at 3 sigma):
some 0.5 mV at one sigma with 0.8 %, against a signal of 2 x 0.22..0.87 mV.
Cause: the CDS's hold changes the integrator's load between the two windows; the swap cancels O
only if the integrator's gain over a window is the same in both.
Fix: a dummy capacitor Cd on each integrator output, switched onto the DAC's output (a mid-rail,
low-impedance node: the switch stays off over +-0.1 V of swing) while det_smp = 0, floating while
det_smp = 1, its gate delayed by three inverters so that it joins after the held gates have
opened. Chosen on the measured gain difference: Cd = 24 fF gives -0.04 / +0.10 / +0.01 %
(det_blocks cds_window_gain_diff_pct), about 0.33 % a fF.
A second term of the same kind, not removed: the held gate's and the DAC's resistance make the
sample lag by (Rsw + Rdac) Cs (about 1.1 kohm x 24 fF = 27 ps), while window B's decision has
no lag: 27 ps x the output's slope at the window's end (about 5 mV/ns per sigma of O), about
0.14 mV at one sigma. Hence the 12-fin pmos_rvt held gates and the DAC's 150 ohm output.
