# Lane: KLU stopped the timing run with the latch demux

- Symptom: with the demux of single-clock latches (clock pmos next to the output), the lane's
  16-symbol timing run at tt stopped at 0.37 ns with "Timestep too small ... trouble with
  node b0" (a static boost-code input); the same deck with the doubled wire load ran to 5 ns.
- Cause: not found in the time there was. The node named is a static input behind 1 kohm,
  so the solution around it was not converging rather than moving; KLU had also reported
  singular pivots at the latches' stack nodes and at device-internal nodes at the
  operating point. The same deck on ngspice's default sparse solver ran through.
- Fix: the lane's transients use the default sparse solver (`.option method=gear maxord=2
  rshunt=1e12`, no `klu`). Its cost was within the machine's noise: the 16-symbol run took
  83 CPU s against 77 CPU s with KLU (the earlier latch order, same device count). The whole
  lane at tt then ran through (docs/sweeps/demux_lane_cpu_tt.txt).
