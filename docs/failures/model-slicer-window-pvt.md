# Model extraction: the slicer deck's shorter ramp misses a flip at a PVT point

- Symptom: make pvt (2026-12-19) at ss, 0 C, 0.735 V: the lane bench stopped in its training on
  the model, the extraction's slicer deck (model_slicer_corner.sp) printing "ERROR: no q flip
  inside the ramp of code 0".
- Cause: the extraction's slicer ramps had been cut from +-10 mV over 5 ns to +-4.8 mV over
  2.4 ns to save CPU (docs/sweeps/model_slicer_window.txt), on the margin seen at the three
  locked corners (flips within 1.9 mV of the ramps' centres). At that PVT point code 0's flip lay
  beyond 4.8 mV from the DAC's dc output.
- Fix: the window is +-10 mV over 5 ns again (notar/model_params.py SLICER_WINDOW_MV,
  SLICER_SEG_NS); the saving (about 510 CPU s a whole run) is given up.
