# Detector under mismatch: the present detector (no cancel) decides on its offset

- Symptom: detector_mismatch at tt on the detector of 331e5bd (band_filter, two rectifiers,
  integrator, det_cmp; no cancel), 30 fixed seeds (9101..9130), 2026-12-19: sign_errors 29
  (of 60 decisions), 29 of 30 samples wrong in one case or the other (only d17 right in both);
  raw offset at the integrator output mean -2.9 mV, sigma 75.1 mV, worst +141.0 mV against a
  signal of +0.80 mV mean at best - 2 (least -0.35 mV) and -0.51 mV at best + 2 (least +1.04
  mV, a wrong sign with the offset taken out). The review's figures (other seeds): sigma 68.7,
  mean -7.0, worst 167 mV, 30 of 30 wrong. The replay agreed with the whole deck on d01 (case
  lo): integrator -36.567 mV replayed, -36.585 mV whole, 0.017 mV apart, the same decision.
- Cause: the additive offsets ahead of the integrator (both rectifiers' out0, the integrator's
  input pair) times the integrator's gain over the window, and det_cmp's own offset, are two
  orders above the band balance; the rectifiers' follower offsets also move the signal itself
  (the least signals above have the wrong sign).
- Fix: the offset cancel of /work/notes/detector_cancel.md (band swap, polarity chop, CDS and
  trim DAC), built on h/analog (4cd3f10) and merged here; its 30-seed run is not made yet
  (detector-mismatch-cpu.md).
