# The C++ lane model

One lane of NOTAR as blocks with their equations (notar_model.h states each above its class):
channel and front end (S21^L of the channel file times the fitted front end), CTLE per boost
code (one zero, two poles, fitted to the CTLE bench's ac), band filters, rectifiers, integrator
and comparator of the boost detector (figures of benches/det_blocks.sp), and the three slicers
with the DAC law (benches/slicer_dc.sp). Decisions come from the pulse response at symbol rate;
only the detector sees the CTLE output oversampled (8 points a symbol). Noise (input-referred
sigma, noise_sigma_mv) and jitter (sigma, jitter_sigma_ps) are drawn from one seeded generator;
error counts are estimates. A lane is an object with no globals.

- `make model` builds build/model/: libnotar_model.a and .so, the command line notar_model, test_model.
- The C API of notar_model_dpi.h (C linkage) serves the logic's Verilator bench and an IBIS-AMI library.
- `notar_model eyes|centres|detector|ramp --params FILE --channel FILE ...` (see notar_model_cli.cpp).
- Parameters: notar/model_params.py writes them from the block benches of one corner; the model
  bench (`python3 -m notar.bench --mode model`) does so at each corner. model/params_tt.txt and
  model/channel_s21.txt are the copies at tt for the logic bench (`make model-params-tt`).
- Speed: 10^6 symbols with codes held under the supply and temperature ramps take about 2.5 CPU
  seconds; opening a lane (pulse responses and eyes of the 8 codes) about 0.3 s.
