# Lane: a whole transient costs about half an hour of one CPU

- Symptom: the first whole-lane transient at tt (17 ns, 170 symbols) took 25 minutes of one
  CPU, and the 48-symbol timing run before it 10 minutes; four corners at once would not fit
  the CI's aim of 30 minutes.
- Cause: about 1,800 BSIM-CMG devices, 85 % of them in the 63 flip-flops of the three demuxes,
  at about 30,000 time points (0.57 ps on average, 1 ps at most).
- Fix (in part): 0.5 ps to 1 ps largest step, KLU, a 16-symbol timing run, and the boost code
  taken from an ac design calculation instead of transients. A corner still takes about
  30 minutes; CI runs the corners at once. Not fixed: the demux's transistor count.
