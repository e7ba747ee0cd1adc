# Logic: DCAL's done flag read 0 after a training that had calibrated

- Symptom: the logic bench's first run with the offset cancel: cases a, g and l ended DONE with
  det_trim at the SAR's result (128, 128, 28) but DET[24] (dcal done) read 0, so the check "DCAL
  ran and the pin holds its det_trim" failed.
- Cause: boost_loop cleared cal_done at every restart, and BOOST restarts it (cal falls with en
  held) right after DCAL: the flag lived for one clock.
- Fix: cal_done is cleared only when a calibration starts (cal = 1 at the restart) and is kept
  through the adaptation and the phases after it; train_seq still ignores DCAL's first clock, at
  which a flag left from an earlier training is cleared. The bench's cases a, g, l then PASS.
