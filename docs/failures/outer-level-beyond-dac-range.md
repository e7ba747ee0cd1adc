# Threshold training: the outer levels lie beyond the DAC's reach at the slicer inputs

- Symptom: in the C++ lane model at tt (parameters from the block benches), the threshold
  training of "NOTAR work plan" section 3 ends with the outer medians at the DAC's ends (upper
  median code 127, lower 0), so thr_hi = 106 and thr_lo = 21 (about +-85 mV) while the outer
  eyes' centres sit at about +-117 mV (codes 122 and 5 at boost 5, beyond 127 and below 0 at
  boost 6): the trained thresholds lie 16 to 21 DAC steps from the eye centres, and the logic's
  bench (benches/logic/run.py) on these parameters fails its nominal case in the threshold phase.
  The model bench at each corner (signoff sim signoff/notar.toml model): training fails in the
  threshold phase at tt; at ss it ends DONE (the DAC's step is 2.29 mV there, +-145 mV of reach)
  but at boost code 1; at ff it fails in the boost phase (see below).
- Cause: the outer level at the slicer inputs is about 165 to 175 mV (250 mV at the driver's
  matched load, 0.26 dB of channel loss at DC, the CTLE's DC gain of -2.7 dB, and the CTLE's
  boost at the codes that open the eye), while the DAC reaches +-127 mV ((2k - 127) mV). The
  transistor lane's own ac design calculation agrees: outer level 161 mV at code 4 and 175 mV at
  code 5 (lane bench at tt). The median search needs the outer level inside the DAC's range.
- Fix (not made by the model; the CTLE's or the DAC's owner decides): about 3.5 dB less CTLE DC
  gain (outer level near 115 mV, upper eye centre near 71 mV), or a DAC with a wider range. The
  model shows the change as soon as the CTLE bench does: its parameters come from that bench.
  Checked in the model by scaling the eight CTLE gains of the tt parameters by 0.668 (a trial
  file, not committed): the logic's bench then passes all 7 cases (trained boost 4, thresholds
  99/64/28 against eye centres 98.2/63.9/28.6) and the ramp run has no error in 10^6 symbols.
- Seen beside it: with the detector's block figures of each corner, the model's detector balance
  (det_q changes sign) falls between boost codes 4 and 5 at tt, 1 and 2 at ss, and above 7 at ff
  (det_q = 1 at every code), while the model's largest eye is at code 5, 4 and 7: the band
  filters' corners move with the passive spread (high band 4.4, 3.4, 6.0 GHz at tt, ss, ff).
