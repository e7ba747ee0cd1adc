# Lane: no operating point with the detector's offset cancel in rx_lane

- Symptom: the lane bench at tt (signoff sim signoff/notar.toml lane --corner tt, 2026-12-19,
  after the merge of the offset cancel) stopped in its first transient (lane_pre.sp):
  "Transient op failed, timestep too small", gmin and source stepping failed. The lane's ac
  (rshunt 1e9) had passed.
- Cause: two, found by trials on a copy of lane_pre.sp with a 30 ps stop time. (1) Every bench
  clock's complement was a PULSE of the same polarity half a period later, so at t = 0 both
  ck1g25 and ck1g25b sat low, and det_chop (PMOS gates decoded from pol and polb) had every
  switch off: the rectifiers' gates floated. (2) With the clocks complementary, the operating
  point still failed at rshunt 1e12 and at 1e10 (also with 10 Gohm from det_cds's dummy
  plates to the DAC's outputs) and converged at 1e9; the node that needs it was not isolated.
- Fix: notar/decks.py clock_sources writes each complement as vdd less its clock from t = 0
  (the same edges; tests/test_lane.py checks that a clock and its complement sum to vdd at
  every instant), and the lane's transients take rshunt 1e9 (notar/lanerun.py TRAN_OPTIONS),
  as the lane's ac already did: under 1 nA a node at vdd, about 1 uA over the lane.
- Then: the lane's ac (boost_ac.sp) at ss, and at ff 100 C in make pvt, lost its operating
  point ("singular matrix" at the CTLE, gmin and source stepping failed, rshunt 1e9): its
  clocks are PULSE sources, which sit at their first level at the operating point, and the
  complements now started high, where before every clock sat low. Fix: the ac's clocks and
  complements are 0 V sources behind 50 ohm (notar/decks.py lane_sources), every clock low as
  before.
- Then, make pvt at ff, 100 C (0.665 and 0.735 V): the lane's first transient lost its
  operating point at rshunt 1e9; a copy of that deck with the whole detector taken out of
  rx_lane failed the same way ("trouble with node hi_q0"), and at rshunt 1e8 it converged.
  So this one is not the offset cancel's; it was not met before only because no bench ran the
  lane at ff, 100 C. Fix: notar/lanerun.py runs a transient whose operating point fails once more
  at rshunt 1e8 (under 10 nA a node at vdd), says so in the bench's notes and prints
  lane_op_retries; the locked corners converge at 1e9.
- And at ss (the locked corner) the lane's ac at the trained code lost its operating point with
  every clock low ("singular matrix" at band_filter's capacitor devices) at rshunt 1e9; a copy
  at 1e8 converged. Fix: lanerun.boost_design runs it once more at 1e8 when the operating point
  fails, said in the notes and counted in lane_op_retries.
