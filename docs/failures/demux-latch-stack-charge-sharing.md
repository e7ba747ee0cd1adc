# Demux: latch outputs corrupted by their own stack node, and the lane's transient stopped

- Symptom: the whole-lane transient at tt (and at tt with wire loads doubled) stopped at
  4.356 ns with "Timestep too small ... trouble with node hi_d1". Waveforms up to that
  instant showed the upper demux's first-stage latches at levels between the rails: a
  latch holding 0 rose to 0.16 V with no clock edge, and another settled over 30 ps.
- Cause: in the first cut of the dlat, each stage's clock pmos sat on the vdd side of its
  stack (done to help the operating point). The node between the two pmos was charged to
  vdd while the latch was transparent; when the stage's data pmos turned on in the hold
  half, that node shared its charge with the held output (0.3 fF of wire against about
  0.5 fF on q), lifting a held 0 by up to a third of vdd. The half-levels then ran into the
  next latches and Newton failed to converge.
- Fix: the clock pmos sits next to the output (the usual order for a single-clock latch):
  in the hold half it is off and isolates the output from the stack node, whatever the
  data pmos does. The operating point with that order converges with `rshunt` (see
  demux-latch-operating-point.md).
