# CTLE: outer PAM4 level beyond the threshold DAC's reach

- Symptom: the lane bench's calculated outer level at the slicer inputs was 161 mV at tt (boost
  code 4), 167 mV at ss (code 3) and 140 mV at ff (code 5), and the ctle_budget bench found it
  rising about 10 % a code, to 195 mV at tt code 6. The threshold training steps the upper and
  lower slicers to the outer levels' medians, with the slicer's raw offset on top (three sigma
  25.5 mV): 187 to 220 mV needed against the DAC's 127 mV, at every corner and every code within
  two of the best (margin -60 to -107 mV).
- Cause: the CTLE's differential gain was set only by its common-mode drop (gm RL with
  I RL = 0.15 V and gm/Id about 22 /V), about -2.7 dB at DC, and the boost codes' peaking steps
  were 1.2 to 1.7 dB near the best code, so the outer level spread widely over the codes that the
  boost loop may leave. Scaling the gain alone (a resistor across the outputs, -7 dB) would have
  brought the level inside the reach but left a calculated eye of 24 mV at ss (ratio of the best
  code's eye to the largest outer level of codes best-2..best+2: 0.27).
- Fix (circuits/ctle.sp): a shunt resistor Rsh = 870 ohm across the outputs sets the gain without
  moving the common mode; a fixed low-frequency shelf on each source (4.3 kohm in series with
  110 fF, about 0.9 dB from 0.3 GHz) takes out the slow tail of the channel's skin loss, which the
  boost zero does not reach; the boost switches were made small (6, 12, 24 fins) so that their
  resistance in series with each capacitor caps the boost near 5 GHz, most at ss where the R C
  product is highest: the peaking holds within about 1 dB over the corners and the steps near the
  best code are 0.7 to 1 dB. The ratio rose to 0.52 at ss; with the gain set for a largest outer
  level of about 88 mV, the margin inside the reach is 13.9 mV or more at every corner and the
  calculated eye at ss is 45.7 mV (docs/interfaces.md, "CTLE gain against the DAC's reach").
- Left as it is: the shelf takes 0.75 dB of code 0's peaking budget (at most 1 dB at ss); code 0
  reads 0.81 dB at ss.
