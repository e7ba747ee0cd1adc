# detector_mismatch_sign, attempt 1: band swap, polarity chop and correlated double sampling

Row: wrong detector signs at the model's best code - 2 and + 2 over at least 30 fixed-seed
mismatch samples, after the detector's offset cancel as the logic runs it (at most 0, every corner).

## What was tried
The work is in the history of main: the merges of branches h/logic, h/analog, h/mismatch and
h/mm2 and the commits after them, up to a455028; this file's commit takes it out of the tree.
- Circuits: det_chop (the bands swapped between the two rectifiers on alternate windows by
  det_sw, and both rectifiers' inputs crossed at 1.25 GHz on ck1g25, which moves each
  rectifier's follower-offset term to 1.25 GHz), det_cds (series capacitors from the integrator
  to det_cmp, held on the trim DAC while det_smp = 1: det_cmp decides on the difference of the
  two windows, VA - VB, which holds no additive offset and passes both bands through the same
  sum of rectifiers), det_dac (8 bits, 0.1 mV a step), det_cmp with a 64-fin pair; band_filter
  retuned for det_chop's load (Cser 141 fins, Cdh 1.545 fF, Rhp 6.81 kohm).
- Logic: the two-window vote and the calibration phase DCAL (8-step SAR on det_trim with the
  CTLE's outputs shorted); model: a Detector of the same structure, driven through DPI.
- Benches: the nominal detector bench on the vote (detector_sign 0, detector_cases 2 at tt, ss
  and ff); the mismatch bench (front end once a case, replayed into seeded detectors, every
  device at 15 mV / sqrt(nfin), the logic's calibration and votes), its replay checked against
  the whole deck on one sample (0.010 mV apart at det_cmp's input, the same decision).

## Figures (transistors, schematic; design runs, not the row's 30 seeds)
Records of these runs are in the history, not in this tree: `git show a455028:PATH` for
docs/sweeps/detector_mismatch_present_tt.txt, detector_mismatch_cancel_tt_design.txt,
detector_mismatch_cancel_ss_quick.txt, detector_mismatch_cancel_ff_quick.txt,
detector_mismatch_quick_tt_after_merge.txt, detector_cancel.txt (the nominal detector bench
and det_blocks at three corners) and docs/failures/detector-mismatch-cpu.md; the ss lane run
of the next section was made by hand (build folder, not kept).
- Before the cancel, tt, 30 seeds: 29 wrong of 60; raw offset at the integrator mean -2.9,
  sigma 75.1, worst +141.0 mV.
- With the cancel: tt 2 seeds 0 wrong of 4, ss 1 seed 0 of 2, ff 1 seed 0 of 2 (an earlier
  revision of the circuits), and tt 1 seed 0 of 2 on the last revision (a455028's tree). Cancelled
  offset about -0.055 mV at every corner (half a trim step); least decision value at best - 2
  +0.22 mV (tt), +0.136 mV (ss), against +1.10 / +0.62 mV in the nominal bench.
- Cost: about 580 CPU s a sample (134 devices, ten votes of 26 ns), about 19,500 CPU s a corner
  for 30 seeds, against the 600 CPU s aimed at: never run at 30 seeds.

## Why it was taken out
The whole lane at ss on that tree (signoff sim signoff/notar.toml lane --corner ss, 2026-12-19)
missed two rows met before: eye_height 27.7 mV (at least 30; 42.2 mV in the last whole run) and
model_agreement 23.5 % (at most 20), because the logic trained boost 2 where the model's best is
3. The same training on that run's parameter file with the logic and model of before the cancel
also ended at 2, so it is the circuits' parameters at ss (the retuned band filter and the cancel's
load on it moved the model detector's balance under code 3; the band calculation put it at 3.23),
not the cancel's logic. No time was left to retune the bands and run every corner again, so the
tree went back to the detector without the cancel. Next: retune band_filter's weight with
det_chop's load so that the model's training ends on the best code at ss, and make the mismatch
bench's votes cheap enough to run 30 seeds (docs/failures/detector-mismatch-cpu.md in that
history lists the candidates).

make pvt (the four PVT points the locked corners leave out) ran on that tree (201588e, then
a455028 while it ran), not on the tree that holds this file: docs/sweeps/pvt.txt names it. Its
findings that bear on the next attempt: the lane at ff, 100 C lost its operating point at rshunt
1e9 with the detector taken out too (a retry at 1e8 was added on that tree), and the extraction's
shortened slicer window missed a flip at ss, 0 C, 0.735 V (taken back here too,
docs/failures/model-slicer-window-pvt.md).

Found after the tree went back (logic bench of tree 331e5bd, case a_nominal, on the ss parameter
file of the CI run of 7e3d0e3 with some figures taken from the cancel tree's ss parameter file,
2026-12-19): with none taken, training ends at 3; with the CTLE and front-end fits taken, 3;
with the detector's block figures taken, 2; with band_filter's figures alone (bf_hp_gain 0.557 ->
0.562, bf_hp_corner_hz 3.80 -> 3.84 GHz, bf_lp_corner_hz 278 -> 278 MHz), 2. So the band
filter's high-band weight at ss, +0.9 % with det_chop's load, is what moved the training; the
retune must hold bf_hp_gain at ss at or under 0.557, and the balance's margin at ss against the
best code is thin enough that a retune should aim at the middle of it, not at the 1 % aimed at
here.
