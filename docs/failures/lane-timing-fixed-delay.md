# Lane: the timing run and the eye window assumed a short channel

- Symptom: with a channel of 1.2 ns more delay (tests/cases/channel_delay_1n2.sp, the
  project's channel behind a lossless 50 ohm section), the lane bench would stop after its
  16-symbol timing run with "the slicers' outputs did not switch: no clock-to-q delay"; past
  that, its eye measurement would find "no delay in the search range correlates with the
  sent symbols", and the alignment would compare too few symbols.
- Cause: three counts fixed for the project's channel, whose symbol 0 reaches its eye centre
  at the slicers 293 ps after it is sent (tt): a timing run of 16 symbols (1.6 ns, before
  the 1.49 ns channel's first symbol has arrived, so no ck10 rise samples data), an eye
  window up to 4 symbols before the run's end (whose last cursors then lie past the
  waveform, so every trial delay of the search is skipped), and settling counted from
  t = 0 rather than from the signal's arrival.
- Fix: the design calculation's eye centre (the pulse response of the lane's ac, channel
  included) sets a run plan (notar/lanerun.py run_plan): the symbols in flight, rounded up
  with a quarter UI to spare; beyond 4 they are added to the timing run, the whole run, the
  settling time and the alignment's span, and the eyes leave out the symbols still in flight
  at the end. The project's channel (4 in flight) keeps the counts it had. Tests:
  tests/test_lane.py (plans of 350 ps and 1.55 ns, windows inside the run, a late wave's
  eyes and clock-to-q found); the lane_delay bench runs the lane through the longer channel.
