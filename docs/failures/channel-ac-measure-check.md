# Channel ac bench: the check for measures that found nothing raised errors of its own

- Symptom: the first channel ac deck printed seven `Error: &: no such variable.` lines on a good run
  (exit code 0), which would void the run in the sign-off command.
- Cause: ngspice's control language does not expand the nested reference `$&$name` inside a
  `foreach` loop over measure names.
- Fix: one explicit test a measure (`set val = "$&NAME"`, `strcmp`, `quit 1` when empty). Checked both
  ways: the good deck runs clean, and a copy with a measure at 30 GHz (outside the sweep) prints
  `error: measure channel_loss_10ghz_db found nothing` and exits with code 1.
