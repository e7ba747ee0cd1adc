# Detector mismatch bench: votes and comparator bisections stopped on "timestep too small"

- Symptom: in the first sample deck of the detector mismatch bench (present detector, tt,
  2026-12-19) the zero-energy vote with a 20 ps largest step stopped at det_ck's rise
  ("Timestep too small ... trouble with node iref", 14.2 ns); with 5 ps it ran. In the
  det_cmp threshold bisection (12 steps from +-64 mV) the steps that landed within about
  0.05 mV of the threshold stopped 20 to 30 ps after det_ck's rise ("trouble with node bip").
- Cause: det_cmp regenerating from a tiny input (a near-metastable decision) needs steps far
  below the 20 ps that the DC inputs allow elsewhere, and ngspice gives up instead of
  cutting the step; the decision itself is then unknown.
- Fix: 5 ps largest step at zero band energy (TMAX_ZERO) and 2 ps with signal; each vote's
  transient in the .control loop is run again at 1 ps when ngspice stops it before its end
  (echo vote_retry); a bisection step that stops is taken as the threshold (echo
  bisect_meta: the input is then within the metastable window, well under the 0.03 mV
  resolution of the search) and the search ends there. The bench's log check allows a stop
  only with a retry mark for it (stops counted against marks: ngspice writes the two to
  different streams), and fails on a second stop of the same vote or on any other error
  (notar/detector_mc.py, check_log_with_retries; tests/test_detector_mc.py).
