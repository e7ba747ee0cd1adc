# Detector mismatch bench: far over its 600 CPU s a corner

- Symptom: the bench's budget is 600 CPU s a corner, model extraction and front end included.
  Present detector (no cancel), tt, 30 seeds, 2026-12-19 (docs/sweeps/detector_mismatch_present_tt.txt):
  1555 CPU s (blocks and ac 74, the model's best code 113, front end 395 for two 14.55 ns
  cases and the zero-energy operating point, 30 samples 754, the whole-deck check 220).
  Cancel circuits (h/analog 4cd3f10), tt, design run on two seeds (bench
  detector_mismatch_design, docs/sweeps/detector_mismatch_cancel_tt_design.txt): 2436 CPU s
  before the check, of which each 26 ns front-end case about 545 CPU s and each sample (8 cal
  votes, 2 case votes) about 580 CPU s; one cal vote (26 ns at zero band energy, 5 ps steps
  with 2 ps ticks at each edge and after det_ck's rise: 16,300 time points) 52 CPU s on d01.
  So 30 samples cost about 17,400 CPU s, and a corner with its front end, check and model
  about 19,500 CPU s: 33 times the budget, about 2.7 hours a corner on two cores. Not run at
  30 seeds (the session's 2 hours).
- Cause: the cancel's detector is 134 BSIM-CMG devices a sample (det_chop 48, det_dac 34,
  det_cmp 23, det_cds 16, ...) against 33 before, evaluated at every Newton iteration, and a
  vote of the logic's sequence is 26 ns (rst_cyc = 1, int_cyc = 6, one clock before it): ten
  such votes a sample. The chop clock (1.25 GHz) puts an edge every 0.4 ns even with no band
  energy, and det_cmp's decisions stopped ngspice at 5 ps steps without the ticks.
- Fix: not made. Candidates, each to be checked against this bench's own whole-deck check:
  the driver and clocks of the front end as B sources (the lane's settings, about half its
  points); cal votes with larger steps between ticks (10 to 20 ps; 20 ps stopped the present
  detector's decision); two samples a deck (the step control and the operating point shared;
  the device evaluations are not); fewer front-end symbols by the pattern's period (127 UI).
  None of them brings 20,000 to 600: the budget needs a cheaper vote (a shorter cal at
  int_cyc < 6 is the logic's register, not the bench's) or a budget for this row.
