# Detector mismatch bench: det_chop with both clocks low at the operating point

- Symptom: on the merged cancel circuits (h/analog 4cd3f10) every sample deck's operating point
  failed (dynamic and true gmin stepping and source stepping failed, "singular matrix" at
  band_filter's MOS capacitors), ngspice fell back on its transient op, and the first vote then
  stopped at the first chop edge (0.22 ns, "timestep too small ... node iref"); where it ran (pol
  held), the integrator's outputs started near vdd with its tail off and drifted for 10 ns, so
  VA - VB read 7.1 mV at zero band energy in sample d01 (a start-up, not an offset).
- Cause: the bench's ck1g25b was a PULSE from 0 whose first rise came half a period after
  ck1g25's; until then pol = polb = 0, and det_chop's decoders then turn every one of its 16
  gates off (e<sw><pol>b = NAND(...) high for both phases): rap .. rbn floated (0.05 V at the
  operating point) and the rectifiers and integrator had no bias path.
- Fix: ck1g25b is the same pulse from vdd to 0 (complementary from t = 0; notar/detector_mc.py
  pol_sources). The operating point then converges by dynamic gmin stepping and d01's first cal
  vote reads VA - VB = 1.3 mV (see detector-mismatch-integrator-clear.md). The lane's
  decks.clock_sources makes its complements the same way (a PULSE from 0, first rise half a
  period in): not changed here; it matters wherever a block needs the pair complementary at the
  operating point (rx_lane with det_chop on ck1g25_i / ck1g25b_i).
