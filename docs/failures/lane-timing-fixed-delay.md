# Lane: the timing run and the eye window assumed a short channel

- Symptom: with a channel of 1.2 ns more delay (tests/cases/channel_delay_1n2.sp, the
  project's channel behind a lossless 50 ohm ladder), the lane bench of commit 0014d2a
  stopped after its 16-symbol timing run with "the slicers' outputs did not switch: no
  clock-to-q delay" (run at tt, that channel in place of channel/channel.sp). Past that,
  its eye window of 4 symbols before the end lies past the waveform ("no delay in the
  search range correlates with the sent symbols", shown by tests/test_lane.py on a
  synthetic late wave), and fewer symbols are compared.
- Cause: three counts fixed for the project's channel, whose symbol 0 reaches its eye centre
  at the slicers 293 ps after it is sent (tt): a timing run of 16 symbols (1.6 ns; through
  the longer channel symbol 0's centre arrives at 1.47 ns, so almost no ck10 rise samples
  data), an eye
  window up to 4 symbols before the run's end (whose last cursors then lie past the
  waveform, so every trial delay of the search is skipped), and settling counted from
  t = 0 rather than from the signal's arrival.
- Fix: the design calculation's eye centre (the pulse response of the lane's ac, channel
  included) sets a run plan (notar/lanerun.py run_plan): the symbols in flight, rounded up
  with a quarter UI to spare; beyond 4 they are added to the timing run, the whole run, the
  settling time and the alignment's span, and the eyes leave out the symbols still in flight
  at the end. The project's channel (4 in flight) keeps the counts it had. Tests:
  tests/test_lane.py (plans of 350 ps and 1.55 ns, windows inside the run, a late wave's
  eyes and clock-to-q found); the lane_delay bench runs the lane through the longer channel
  (tt: 15 symbols in flight, 11 added; 0 errors of 25 compared in a 60-symbol run).
- Also met: the case's first form, ngspice's lossless line (T element) for the added
  section, stopped the lane's whole transient at 1.58 ns with "Timestep too small"; the
  bench's clock edges then still fell fractions of a femtosecond apart, the cause of the
  second stop (docs/failures/lane-breakpoints-apart.md), so the line may not be to blame.
  The case is now an L-C ladder of 300 sections of 4 ps (80 GHz cutoff), as the project's
  channel is itself a ladder.
