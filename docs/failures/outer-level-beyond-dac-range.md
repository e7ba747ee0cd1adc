# Threshold training: the outer levels lie beyond the DAC's reach at the slicer inputs

- Symptom: in the C++ lane model at tt (parameters from the block benches), the threshold
  training of "NOTAR work plan" section 3 ends with the outer medians at the DAC's ends (upper
  median code 127, lower 0), so thr_hi = 106 and thr_lo = 21 (about +-85 mV) while the outer
  eyes' centres sit at about +-117 mV (codes 122 and 5 at boost 5, beyond 127 and below 0 at
  boost 6): the trained thresholds lie 16 to 21 DAC steps from the eye centres, and the logic's
  bench (benches/logic/run.py) on these parameters fails its nominal case in the threshold phase.
- Cause: the outer level at the slicer inputs is about 165 to 175 mV (250 mV at the driver's
  matched load, 0.26 dB of channel loss at DC, the CTLE's DC gain of -2.7 dB, and the CTLE's
  boost at the codes that open the eye), while the DAC reaches +-127 mV ((2k - 127) mV). The
  transistor lane's own ac design calculation agrees: outer level 161 mV at code 4 and 175 mV at
  code 5 (lane bench at tt). The median search needs the outer level inside the DAC's range.
- Fix (not made by the model; the CTLE's or the DAC's owner decides): about 3.5 dB less CTLE DC
  gain (outer level near 115 mV, upper eye centre near 77 mV), or a DAC with a wider range. The
  model shows the change as soon as the CTLE bench does: its parameters come from that bench.
