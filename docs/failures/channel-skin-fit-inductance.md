# Channel: skin chain fitted to Rdc + Rs*sqrt(f) carried too much inductance

- Symptom: the first fit of the four R-L skin cells (corners 7.3 MHz to 20 GHz) left the line's
  series R 9.6 % off its target between 10 MHz and 20 GHz, and the cells added 92 nH a side at
  low frequency, seven times the line's own 12.5 nH.
- Cause: the target Rdc + Rs*sqrt(f) keeps rising below the skin onset (about 20 MHz here), so the
  fit put a large, low-corner cell there; a cell's inductance is R_k / (2 pi f_k).
- Fix: fit sqrt(Rdc^2 + Rs^2 f) (flat at DC, Rs*sqrt(f) above the onset), with the corner ends chosen
  on a grid (19.7 MHz to 23.1 GHz): 4.8 % worst R error, 28 nH a side at DC. Loss at 5 GHz is still
  solved to 7.15 dB; the 1 GHz loss moved from 2.52 to 2.29 dB.
