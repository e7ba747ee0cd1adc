# CTLE: code 0 peaked below 0 dB

- Symptom: in the CTLE ac bench with no fixed source capacitance, code 0 peaked -0.02 dB at tt and ff
  (+0.06 dB at ss). The specification's row on code 0 is a lone maximum (1 dB), and a figure that
  meets a lone maximum only by being negative does not count as met.
- Cause: with all switches off, the only capacitance on the sources is the devices' junctions (a few
  fF, zero beyond 100 GHz), so the output pole's small droop at 5 GHz won.
- Fix: a fixed 10 fF from each source to vss (zero near 29 GHz at tt). Code 0 now peaks 0.13 dB at
  tt, 0.28 dB at ss and 0.07 dB at ff; code 7 and the monotonic count were unchanged in effect.
