# Lane: "Timestep too small" where two bench edges fell 0.15 fs apart

- Symptom: the lane's whole transient through the 1.2 ns longer channel
  (tests/cases/channel_delay_1n2.sp) stopped at 4.530 ns with "Timestep too small;
  timestep = 1.25e-24: trouble with node hi_d0", after its timing run had passed.
- Cause: the bench wrote each clock's PULSE delay with six significant digits, each source
  rounded on its own: ck5's delay 105.447p and its complement's 5.44685p put ck5's fall and
  ck5b's rise 0.15 fs apart (4530.447 ps and 4530.44685 ps). ngspice keeps two breakpoints
  that far apart (it merges only those within 5e-5 of the largest step, 0.05 fs here) and
  fails on the step between them. The project's channel ran only because its delays
  rounded otherwise. The driver's PWL knots, written with four significant digits, were
  also off: to 1 ps from 1 ns, and to 10 ps from 10 ns (1.001e+04p), so the last 70 of
  the 170 symbols had edges of 20 to 30 ps in place of 25 ps.
- Fix: every bench edge on a grid of 10 fs, written with two decimals in ps
  (notar/decks.py clock_sources, notar/driver.py): a complement's delay is its clock's
  plus half a period on that grid, so coinciding edges coincide exactly and distinct
  ones lie at least 10 fs apart; the driver's knots are exact (k UI +- 12.5 ps). Tests:
  tests/test_lane.py (edges on the grid, complements meet, knots exact past 10 ns). At tt
  through the project's channel the lane's figures moved a little (a whole run before and
  after, 170 symbols, 137 compared, 0 errors both): smallest eye 81.54 to 81.72 mV and
  0.7835 to 0.7861 UI, energy 0.068279 to 0.068281 pJ/bit.
