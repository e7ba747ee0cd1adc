# Record of attempt 4's calculations (not product code, no tests)

Run from the worktree's top (`build/venv/bin/python3 docs/attempts/detector_cases/calc/attempt4/NAME.py`)
with the run folders that the record "detector_cases, attempt 4" names present under build/sim:
- mk_dev.py: one device's capacitance between two terminals and to ground at the three corners
  (the table "Device capacitance at the CTLE's nodes"); run it in a folder holding signoff's
  .spiceinit (it loads the BSIM-CMG model).
- bands_fixed.py: the band ratio per code with bands fixed at 4.39 GHz and 300 MHz.
- search.py: the band calculation over band-filter structures and weights (each element's corner
  factor on the three corners' ac, det_bands.case_margins at the model's best codes 3 / 3 / 4).
- predict.py: notar/det_bands.py predict_decision at the bench's cases.
- predict_f.py: the structures with no DC voltage across a MOS capacitor, line calculation and
  predict_decision together (the choice of build F).
- readtran.py: the decisions of a detector run's transients.
- op_band_filter_tt.sp: the operating point of the band filter and its two rectifiers (the DC
  difference between the rectifier outputs); its two .include lines name the header and cells
  of a detector run folder (the corner's) or, for another band filter, circuits/rx_bias.sp,
  circuits/band_filter.sp and circuits/rectifier.sp in place of cells.spice.
