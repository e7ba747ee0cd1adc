# Logic: a boost that belongs at the top code ended training FAILED

- Symptom: the model bench at ff (`signoff sim signoff/notar.toml model --corner ff`): the model's
  best boost code is 7 (eyes 36.65 mV at code 6, 37.07 mV at 7), the detector asks for more
  boost at every code, boost_loop pushes against 7 until BOOST's time-out, and training ends
  FAILED in BOOST (fail_cause out of reach) with the safe codes (boost 0): threshold_error_steps
  14.4, ramp_errors 493,617 of 10^6 symbols. The same on the model at tt with a channel 1.6
  times the project's (channel_length 1.6, best code 7).
- Cause: train_seq took "the detector asks past the rail" for a failure. At the CTLE's top code
  that is the expected answer on a long channel; what fails is a link that does not work, and
  nothing checked that.
- Fix: boost_loop ends the adaptation at a rail after N_REV steps in a row asked past 0 or 7
  (converged at the limit, STATUS[14]); training goes on to THRESH, which also fails an eye the
  medians show closed (EYE_MIN), and a new last phase LINK requires the PRBS7 checker to lock and
  compare N_LINK symbols clean with the trained codes before DONE (else FAILED, cause no lock or
  link errors). The logic bench's case h (channel_length 1.6) ends DONE with boost 7; case b
  (channel_length 3) converges at 7 and ends FAILED in LINK (no lock); the detector stuck at 0
  (case i) ends FAILED in LINK; stuck at 1 (case e) ends DONE at 7, where the link works.
