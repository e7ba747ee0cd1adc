# Lane: energy per bit refused as negative

- Symptom: the first whole lane run at tt stopped after the eyes with "the supply absorbs
  energy (-2.1e-14 J/bit): check its polarity".
- Cause: each energy group is fed through a zero-volt sense source from vdd (its + node) to the
  group's rail, so ngspice reports the group's draw as a positive current; the energy
  measurement takes a source's current as ngspice gives it for a supply (negative while it
  delivers), and its own sign check caught the mismatch.
- Fix: the lane negates the sense-source currents before the energy measurement, and a test
  (tests/test_lane.py) feeds it a known draw in that convention and a reversed one, which must fail.
