# PVT points, cheap block benches first: what was found (hand-written)

What was run: `make pvt JOBS=1 BENCHES=ctle,slicer_dc,det_blocks,thr_dac_dc
PVT_TABLE=docs/sweeps/pvt_blocks.txt PVT_OUT=build/pvt_blocks` (the run's command line named
no PVT_OUT; the make target names it from now on) on commit d688948 (clean when the runs
started; the report writer, the tests, the README and mk/pvt.mk changed while they ran, no
circuit, bench or configuration), 2026-12-19 18:25 to 18:44 UTC, one run at a time, 16 runs,
1169 CPU s. Every figure per point: `docs/sweeps/pvt_blocks.txt` (generated). For comparison,
the same three cheap benches at the locked ss and ff corners on the same tree
(`signoff sim -j 1 signoff/notar.toml ctle thr_dac_dc det_blocks --corner ss,ff`, 126 CPU s;
its figures are not committed, the numbers quoted below come from it) and
`docs/sweeps/blocks.txt` (ctle, slicer_dc at tt, ss and ff, tree b0a203b).

What was not run: lane, detector, detector_mismatch (not built yet: the bench is not in
signoff/notar.toml), slicer (the mismatch run), model. They are the whole `make pvt`, later.

## Did every point start?

Yes. All 16 runs exited 0, printed every figure, and their logs have no ngspice error line, no
"Timestep too small", no failed gmin or source stepping, no failed measure. So there is no
failure note in docs/failures/.

Operating points (counted by the report's "operating point notes" row):
- ctle: 2 "singular matrix" warnings (at an internal node, #di, of band_filter's series MOS
  capacitor Nhpn, through the CTLE bench's x6) and 2 dynamic gmin steppings that completed, at
  every point. The same 2 + 2 at the locked ss and
  ff corners.
- slicer_dc: one dynamic gmin stepping that completed, at every point; no singular matrix.
- det_blocks: 3 dynamic gmin steppings that completed at every point, as at ss and ff. At
  ss_0c_735mv alone, each of the 3 comes after a "singular matrix" warning at internal nodes
  (#t, #di) of band_filter's series MOS capacitors Nhpp / Nhpn (drain and source tied to
  hpp / hpn, gate to the input: no DC path of their own). Not seen in det_blocks at the locked
  corners or the other three points. ngspice recovered each time; this is the point to watch if the
  band filter changes (for det_chop's load on hpp / hpn, say).
- thr_dac_dc: 136 dynamic gmin steppings (one for each DC point of the deck) at every point
  and at ss and ff, with 7 to 17 "singular matrix" warnings (9 and 11 at ss and ff). No change
  in kind.

## Figures against the locked corners (no row is locked at these points; none is beyond a row's limit)

- ctle: monotonic_codes 8 at every point. peaking_code0_db 0.743 / 0.746 (ss 0 C at 0.665 /
  0.735 V), 0.768 / 0.770 (ff 100 C) against at most 1 (row at ss; ss 0.721). peaking_code7_db
  8.77 / 8.87 at ss 0 C, but 7.74 / 7.81 at ff 100 C: the least of any corner or point seen (ss
  8.08, ff 8.46, tt 8.59), still 1.7 dB above the row's 6 dB (a row at ss only). Output CM
  0.495 V at ss 0 C 0.665 V to 0.601 V at ff 100 C 0.735 V (ss 0.492, ff 0.605).
- slicer_dc: clk_to_q_ps 38.5 / 35.7 (ss 0 C), 33.3 / 31.5 (ff 100 C), inside the locked
  corners' 27.0 (ff) to 44.5 (ss). threshold_err_max_pct_span 4.89 % at ss_0c_735mv, the
  largest seen (ss 2.21, ff 2.90; the deck's own aim is 10 %). dac_cm_err_mv -12.2 at
  ss_0c_735mv and +8.96 at ff_100c_665mv, the largest seen (locked corners -3.5 to +0.27; the
  deck's aim is 30 mV). kickback_mv 27.6 to 47.2 and kickback_diff_mv 3.0 to 4.7, inside ss to
  ff (24.1 to 54.4, 2.4 to 6.2). toggle_errors 0 everywhere; offset_mv within +-0.14.
- det_blocks: the bands follow the RC spread, not temperature or supply: bf_hp_corner_hz 3.80
  GHz (ss points), 5.23 GHz (ff points), as at ss and ff (3.80, 5.22). The rectifier's k at 5
  GHz is 2.04 / 2.01 at ss 0 C (ss 1.69) and 2.01 / 1.99 at ff 100 C (ff 2.44): temperature
  moves it about 20 %, the other way at each process. rect_out0_v is lowest at ss_0c_665mv
  (0.266 V; ss 0.297, ff 0.407) and highest at ff_100c_735mv (0.441 V). int_gain_per_s 5.4e8 /
  6.2e8 at ss 0 C (ss 4.7e8) and 7.5e8 / 7.7e8 at ff 100 C (ff 9.8e8); int_tau_s 10.0 to
  10.8 ns (ss points) and 6.1 ns (ff points). These move the detector's signal by the same
  factor in both bands, but the detector bench at these points is the real test (later).
- thr_dac_dc: dac_step_mv 1.90 / 2.10 at 0.665 / 0.735 V at both processes (the step follows
  vdd, as designed); dac_reach_mv 120.5 to 133.4; DNL at most 0.056 steps (ff 100 C 0.665 V;
  ss 0.087, ff 0.035), INL at most 0.028 steps; drift at most 0.178 mV.

## What this says for the expensive benches

Nothing here stops a point from starting. The ff 100 C points have the least CTLE peaking at
the top code and the least rectifier and integrator gain of the ff process, and the ss 0 C
points the lowest rectifier output level; those are the points where the detector bench's sign
and the lane's eye are worth reading first when the whole `make pvt` runs.
