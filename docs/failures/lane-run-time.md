# Lane: a whole transient costs about half an hour of one CPU

- Symptom: the first whole-lane transient at tt (17 ns, 170 symbols) took 25 minutes of one
  CPU, and the 48-symbol timing run before it 10 minutes; four corners at once would not fit
  the CI's aim of 30 minutes. Later, with a 16-symbol timing run, the lane bench at tt still
  took 1840 to 2140 CPU s (about 5 to 5.7 CPU s a bit).
- Cause: about 1,800 BSIM-CMG devices, 85 % of them in the 63 flip-flops of the three demuxes
  (24 devices each), at about 30,000 time points (0.57 ps on average, 1 ps at most). ngspice
  evaluates every device at every Newton iteration, so the cost goes with the device count:
  in the 16-symbol timing run each iteration cost about 3.8 ms for the 283 devices outside
  the demux and about 8.6 us more for each demux device, at 3 to 3.2 iterations a time point
  whatever the demux.
- Fix (in part): 0.5 ps to 1 ps largest step, KLU, a 16-symbol timing run, and the boost code
  taken from an ac design calculation instead of transients. Then the demux was rebuilt of
  single-clock latches (circuits/dlat.sp, six devices; 35 of them a demux8, 210 devices
  against 504). The lane bench at tt went from 2125 to 1089 CPU s (5.71 to 2.93 CPU s a bit,
  same decisions, eyes within 0.002 mV; docs/sweeps/demux_lane_cpu_tt.txt). Not fixed: the
  aim of 2 CPU s a bit. What is left is the 283 devices outside the demux (slicers 90,
  threshold DACs 117, clock buffers 56), which cost about as much as the new demux, and the
  boost-code ac run (640 points at 8 codes on the sparse solver, about a minute).
- Later (the step, not the devices): with that demux the whole run at tt (17 ns) took
  22,895 time points at 3.35 Newton iterations each; the device evaluation was 80 % of
  its CPU, the LU factor 10 %, the rest solve, truncation and the operating point (about
  830 iterations of gmin stepping a run; the boost-code ac run is 8 such operating points,
  79 of its 100 CPU s, and 640 points at each code). The largest step, 1 ps, set the
  step nearly everywhere: ngspice's truncation test never cut it (nor at 2 ps, nor with
  trtol 1 in place of 7), as the cells' charges are far below chgtol (1e-14 C); at
  chgtol 1e-17 it cut the step all the time and rejected a third of the points. The other 6,000 points came from the bench sources'
  breakpoints: the driver's PWL and the clocks' PULSE put about 8 a unit interval at the
  corners of their ramps, and after each ngspice lands on it, cuts the step to a tenth
  and restarts the integration at first order. Fix: in the lane's transients the driver
  and the clocks are B sources of the same piecewise-linear waves (pwl(TIME, ...), which
  set no breakpoints) behind the same 50 ohm, and the largest step is 2 ps: 8,509 points,
  34,702 iterations (0.45 of before), same decisions, eyes within 0.3 mV
  (docs/sweeps/lane_cpu_settings_tt.txt).
