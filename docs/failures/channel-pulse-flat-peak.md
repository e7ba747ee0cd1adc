# Channel pulse check: peak time is ill-defined on a flat-topped response

- Symptom: the known-answer test (a first-order RC low-pass against its analytic pulse response)
  failed on its peak time with tau = 20 ps: the FFT response peaked 1.6 ps before the analytic one,
  though its rms error was 0.06 % of the peak.
- Cause: with tau = 20 ps the 85 ps flat top of the pulse is nearly flat at the output, and the
  80 GHz band limit of the FFT adds a ripple of a fraction of a per cent next to the edge's corner;
  on so flat a top that moves the maximum by ps.
- Fix: the test uses tau = 40 ps, whose peak is rounded as the channel's is (0.16 ps apart). The
  channel itself gives a rounded peak (0.007 ps apart). A flat-topped response would need a looser
  peak-time limit; the check's 3 ps limit assumes a rounded peak.
