# Detector cancel: one word clock of clear leaves part of window A in window B (one sample seen)

- Symptom: detector mismatch bench, cancel circuits (h/analog 4cd3f10), tt, sample d01 (seed
  9101), first cal vote (zero band energy, det_trim 128), rst_cyc = 1, int_cyc = 6: the
  integrator output difference is -0.83 mV held in clear, -30.6 mV at the end of window A,
  still -4.05 mV at the end of the one-clock clear before window B (1.6 ns), and window B ends
  at -32.1 mV: VA - VB = +1.3 mV with no band energy (4 % of VA), which the CDS passes on
  (att about 0.89) where it was to leave under 0.06 % of the additive offset.
- Cause (from the waveform; not isolated further): the clear decays the difference with about
  0.55 ns (integrator.sp: 32-fin clear switch across 200 fF, with det_cds's Cs / Cd now on the
  outputs), so 1.6 ns leaves about 10 % of window A's end (3.2 mV) as window B's start, and
  the leak (tau 8.4 ns) keeps a third of that at the decision.
- Consequence: the term is proportional to the additive offset O and the same at every vote,
  so the cal's trim takes it out, but it uses the trim DAC's reach (+-12.7 mV at det_cmp):
  at 3 sigma of O (about 200 mV at the integrator) it is some 8 mV.
- Fix: not made (not this bench's block). Candidates: rst_cyc = 2 (the logic's default), or a
  stronger clear switch in integrator.sp; then measure VA - VB at zero band energy over the 30
  seeds (the bench's cal votes print va / vb in their files).
