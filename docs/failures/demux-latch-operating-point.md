# Demux: the lane's operating point failed with single-clock latches

- Symptom: with the demux built of single-clock (TSPC) latches, the lane's 16-symbol timing
  run at tt stopped before its first time point ("Transient op failed, timestep too
  small"; gmin and source stepping failed, with "singular matrix" at the latches' stack
  nodes), and the boost-code ac run of the lane bench failed its operating point at code 0
  (Newton ran to NaN) while codes 1 to 7 converged.
- Cause: two things at once. (1) The first cut held while its clock was low: at DC every
  bench clock is low, so every latch was holding and its stage outputs had no path but
  leakage. (2) At DC the slicers sit in precharge and their outputs rest at the keeper's
  middle point (0.35 V); with every latch transparent, that middle level runs through up to
  eighteen inverting stages at high gain, and intermediate Newton steps leave the series
  stack nodes with both devices off.
- Fix: the latch is transparent while its clock is low (so at DC every node is driven), and
  the lane bench's decks carry `.option rshunt=1e12` (1 Tohm from every node, under a pA
  against nA of leakage). With it the boost-code ac run converges at every code (code 0 in
  5 s; without it code 0 ran for more than 300 s and failed), and the timing run's operating
  point converges under KLU in about 7 s (the old static flops took 57 s). Moving the clock
  pmos to the vdd side of the stacks also let the operating point converge without rshunt,
  but corrupted held outputs (demux-latch-stack-charge-sharing.md), so it was undone.
