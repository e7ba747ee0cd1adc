# Detector offset cancel: training at ss ends one code low, and the lane's eye at ss fails

- Symptom: with the offset cancel in rx_lane (history up to a455028), the lane bench at ss
  trained boost 2 (model's best 3): eye_height 27.7 mV (row at least 30) and model_agreement
  23.5 % (row at most 20), both met before at 42.2 mV and 8.4 %.
- Cause: the ss parameters of the new circuits. The logic bench on that run's params.txt with the
  RTL and model of before the cancel (tree 331e5bd) also ended at 2, so the model detector's
  balance at ss moved under code 3 with the band filter retuned for det_chop's load (its high
  band's weight +0.9 % at ss, the cancel's capacitance on the integrator).
- Narrowed afterwards: band_filter's ss figures alone (bf_hp_gain 0.557 -> 0.562, its corner
  3.80 -> 3.84 GHz) put into the old ss parameter file move the old logic's training from 3 to 2
  (docs/attempts/detector_mismatch_sign/1.md).
- Fix: not made. The cancel was taken out of the tree (docs/attempts/detector_mismatch_sign/1.md);
  its band filter must be retuned so that the training ends on the best code at every corner.
