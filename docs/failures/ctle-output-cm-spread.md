# CTLE: output common mode outside 0.50..0.58 V at ss and ff (not fixed)

- Symptom: the CTLE ac bench prints output_cm_v = 0.548 V at tt, 0.492 V at ss and 0.605 V at ff,
  against the 0.50..0.58 V window that the slicers were designed for.
- Cause: the tails mirror vbn (a fixed 20 uA reference), so the drop is I x RL x res_scale and moves
  +-15 % with the resistors. No single drop meets the window at both ends: ss needs
  0.665 - 1.15 D >= 0.50 (D <= 0.143 V) and ff needs 0.735 - 0.85 D <= 0.58 (D >= 0.182 V).
- Not fixed in this cut, on purpose: the threshold DAC sets its outputs by the same law (vbn-mirrored
  current into resistors from vdd, vdd - 0.150 V x res_scale), and by the two blocks' stated laws the slicer's
  two pairs stay within about 3 mV of each other's common mode at every corner. Replacing most of the tail by resistors
  from the sources to vss would hold the drop near 0.157 V at all corners, but would part the CTLE
  from the DAC by about 30 mV at ff.
