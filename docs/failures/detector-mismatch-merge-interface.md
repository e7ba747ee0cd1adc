# Detector mismatch bench: written against the detector bench of 4cd3f10, merged onto the new vote

- Symptom: after the merge b847867 (h/mismatch onto main), `tests/test_detector_mc.py::
  test_front_lines_are_the_detector_benchs_deck_but_the_detector` failed with
  `TypeError: bench_lines() got an unexpected keyword argument 'det_rst_fall'`, and every run
  of the bench (mode detector_mismatch) would have stopped at its first front-end deck the same
  way.
- Cause: notar/detector_mc.py was written against notar/detector.py as it stood at 4cd3f10
  (bench_lines(..., det_rst_fall, det_rises), det_rst / det_ck its only vote sources, T_RST =
  1.5 ns det_rst's fall). main's detector.py since then hangs the cancel's blocks in
  det_ports_lines and adds the vote's own sources in bench_lines through vote_sources (det_rst,
  det_sw, det_smp, det_ck, ck1g25 / ck1g25b with their clk_buf, det_t0..7 at `trim`), takes
  trim and os_en, and T_RST is now the old name of window A's start (T_A = 1.6 ns). So beside
  the TypeError: (a) front_lines took out only det_rst / det_ck, and its own controls would
  have met the bench's det_sw, det_smp, chop clocks, clk_buf and det_t sources a second time;
  (b) the present-detector vote (PRESENT_T_RST = detector.T_RST) would have moved silently
  from 1.5 to 1.6 ns, away from what the docstring and the present-detector figures
  (detector-mismatch-present-detector.md) say.
- Fix (h/mm2): front_lines calls bench_lines(env, syms, boost, codes, t_sample, trim, os_en)
  and takes out exactly the lines of det_ports_lines() and vote_sources(env, trim), each
  counted (BenchError if one is missing), and refuses any source or instance it adds that the
  deck already has; the word clock and the register settings are read from detector.py
  (WORD, RST_CYC, INT_CYC); PRESENT_T_RST = 1.5 ns is stated in the module. Tests: the
  front-end test builds the base deck with the present signature; new tests check the cancel
  front end's one source a control and the schedule against detector.py's T_A .. T_DEC (one
  word clock later, the word before the vote); the present-schedule test asserts 1.5 ns.
