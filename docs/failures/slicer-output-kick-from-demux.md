# Slicer: its held output pulled 150 mV by the demux's first flops

- Symptom: in the lane at tt each slicer's q, while only its keeper holds it (ck10 low, the
  precharge half), fell to 0.547 V from a high and rose to 0.126 V from a low, about 45 ps
  after the fall of ck10 at the slicers (12 ps after the ck5 / ck5b edge at the demux), and
  only in the cycle right after q had changed. The first-stage flop of the demux samples q
  at that same edge.
- Cause: the demux's first flops (the static dff that the demux was built of). At each ck5
  edge one of the two first-stage flops opened its master transmission gate onto q while
  its master node still held the bit it took 100 ps before; when q had changed since, that
  node (about 0.3 fF, driven through the gate by the master's clocked feedback until the
  flop's local clock inverters switched) shared charge with q and fought the slicer's
  1-fin keeper through the open gate. The slicer's drivers are off in precharge by design
  (sp = sm = 0, xpb = xmb = vdd), so nothing stronger than the keeper held q. It was not the
  slicer's output stage: the dips came only after a change of q, and they follow the demux
  clock, not the slicer's.
- Fix: the demux's leaf is now a single-clock latch (dlat) whose input is two transistor
  gates and no transmission gate, so no charge of the demux reaches q. In the lane at tt the
  held q now stays at 0.695 V or above while high and at 0.006 V or below while low, at all
  three slicers over the 170-symbol run (docs/sweeps/demux_lane_cpu_tt.txt;
  docs/plots/slicer_q_while_keeper_holds_vs_time_tt.png, `make demux-compare`).
  At ss and ff, copies of the lane's 16-symbol timing run deck (lane_pre.sp of the tt run,
  its clocks and codes, with the corner's header: models, temperature, supply; run by hand,
  not a sign-off bench) give a held q within 6 mV of vdd and 7 mV of vss at every slicer
  (ss: 0.659 / 0.005 V at vdd 0.665 V; ff: 0.728 / 0.007 V at 0.735 V), so the first
  latches see full levels whenever they sample. The slicer's output stage is unchanged.
