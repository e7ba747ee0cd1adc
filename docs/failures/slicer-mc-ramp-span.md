# Slicer mismatch bench: residual ramp half as wide as asked

Symptom: in the first full run at tt the ramp for the residual offset reached only -2.0 .. +1.9 mV
at the slicer inputs where +-4 mV was asked; a run of three samples whose residuals lay near -1.9 mV
found no flip on the way down, fell back to the wide ramp, and printed one coarse value for all three.
Cause: the pad ramp was scaled by the CTLE's DC gain (0.72) alone; the bench source's 50 ohm a side
into the 50 ohm termination halves the difference before the CTLE, so the source-to-slicer gain is
about 0.36.
Fix: the ramp is scaled by 0.36 (FRONT_GAIN), and the bench prints the ramp's span as the slicer
inputs saw it for every run (the threshold is always read from the slicer's own inputs, so the
gain only places the ramp). The run was repeated from the start.
