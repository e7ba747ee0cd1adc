# Record of attempt 3's calculations (not product code, no tests)

Run from the worktree's top (`build/venv/bin/python3 docs/attempts/detector_cases/calc/NAME.py`)
with the run folders that 3.md names present:
- line_model.py: the band filter's elements at each corner (device capacitance factors of 3.md)
  through notar/det_bands.py on the three corners' ac; tables of the present and two variants.
- line_params.py, line_search.py: the searches over corner, weight and MOS shares (line calculation).
- line_table.py: the table of 3.md, "Choice by the line calculation".
- predict_cases.py: notar/det_bands.py predict_decision against the transient at each case
  (builds 3a and attempt 2 on main's tree).
- transistor_offsets.py: the search of build 3b (predict_decision plus each corner's offset), and
  the transistors' balance over all codes.
The pattern and windows are the detector bench's (notar/detector.py).
