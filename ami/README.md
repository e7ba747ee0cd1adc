# The IBIS-AMI model of the NOTAR receiver

`libnotar_ami.so` is NOTAR's receiver as an IBIS-AMI Rx model: the C++ lane model's front
end, CTLE, band-energy detector and slicers (model/notar_model.h) at the typical corner's
parameters (model/params_tt.txt, compiled in), with the SystemVerilog logic (rtl/, top
`notar_core`) compiled by Verilator and linked in, so that GetWave trains the boost and the
thresholds as the chip does (offset cancel, boost adaptation, threshold training, link check).
Its figures are a model estimate at the typical corner, not a measurement.

| file | what |
|---|---|
| `notar_ami.cpp` | AMI_Init, AMI_GetWave, AMI_Close; its header says what each does |
| `notar_ami.map` | linker version script: only the three entry points are exported |
| `notar_rx.ami` | the parameter file (Reserved_Parameters with Init_Returns_Impulse and GetWave_Exists, Modulation PAM4; the In and Out parameters below) |
| `notar_rx.ibs` | the IBIS file: component `notar_rx`, differential input model `notar_rx` whose [Algorithmic Model] names `libnotar_ami.so` and `notar_rx.ami` for 64-bit Linux |

## Build and load

    make ami

verilates rtl/ (C++ only, `--public-flat-rw` so that the library reads the training phase and
the PRBS7 checker's counts), builds the Verilated objects and the Verilator runtime with
`-fPIC`, and links them with the model into `build/ami/libnotar_ami.so` (C++17, -O2, no
`-march=native`); it copies `notar_rx.ibs` and `notar_rx.ami` beside it, so that `build/ami/`
is the whole model. Nothing built is committed. Loading it in pyibis-ami (pip package
`pyibis-ami`, in requirements.txt):

    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel
    cfg = AMIParamConfigurator(open("build/ami/notar_rx.ami").read())
    init = cfg.get_init(100e-12, 100e-12 / 32, impulse_v_per_s, ami_params=cfg.input_ami_params)
    model = AMIModel("build/ami/libnotar_ami.so")
    model.initialize(init)                       # AMI_Init; model.msg says what it did
    wave_out, clock_times, params_out = model.getWave(wave_in, bits_per_call=len(wave_in) // 32)

notar/ami_bench.py (sign-off bench `ami`) does this with the project's channel.

## What it computes

- Symbol time 100 ps only (AMI_Init refuses another bit_time). The sample interval must be a
  whole fraction of it (100 ps / N, N >= 2); another is refused with a message.
- AMI_Init takes the impulse response (V/s, row 0 the channel; aggressor rows are filtered
  the same way), computes for each boost code the pulse response through the model's front
  end and CTLE and its PRBS7 eyes, and takes the code whose smallest eye is largest; the
  decision instant is the centre of that eye (the model's bench clock, a fixed phase: the
  library has no clock recovery). It returns the impulse through the front end and the CTLE at
  that code (Init_Returns_Impulse).
- AMI_GetWave takes the voltage that the channel delivers across a matched 100 ohm load
  (the model's front end, pad and termination, is inside the library) and returns the voltage
  at the slicer inputs: front end and CTLE (ramp-invariant first-order sections) at the boost
  code that the logic drives, 0 while the logic shorts the CTLE outputs for offset cancel. Each
  symbol is decided by the three slicers at the logic's threshold codes (the model's DAC law
  with the slicer's offset, and the model's noise and jitter unless noise = 0); 8 decisions are
  a demux word for notar_core, which gets half a cycle of its 625 MHz clock for each word, as in
  the logic bench; det_q comes from the detector (band filters, rectifiers, integrator,
  comparator; the CTLE output at 8 instants a symbol, as the model steps it) on each rise of
  det_ck. notar_core is reset for its first 4 clock cycles, then
  trains with its register defaults (about 50,000 to 75,000 symbols). Clock times are one a
  decided symbol, half a symbol before its decision instant (IBIS's convention), then -1.
- State is carried from one GetWave call to the next (filters, detector, logic, a part-filled
  word). Each instance has its own VerilatedContext and no state is shared between instances
  (tests/test_ami_library.py runs two interleaved against each alone).

## Parameters

In (Model_Specific): `seed` (integer, the noise and jitter draws), `noise` (1: the model's
noise_sigma_mv and jitter_sigma_ps at each decision; 0: none), `sample_time_ps` (-1: from the
impulse response as above; else the decision instant after a symbol's launch). An unknown
name, a bad value or a malformed string is refused by AMI_Init with a message; so are a NULL
argument and an impulse response that is not finite. The message pointer is always set when
it is not NULL, on success too.

Out, from AMI_Init: `best_boost`, `sample_time_ps`, `eye_mv` (smallest eye at best_boost).
Out, from AMI_GetWave: the codes `boost`, `thr_hi`, `thr_mid`, `thr_lo` and `os_en`; `phase`
and `training` (0 IDLE, 1 RESET, 2 OFFSET, 3 BOOST, 4 THRESH, 7 LINK, 5 DONE, 6 FAILED);
`done_ui` (the first symbol decided with training done, -1 before); `vth_hi_mv`, `vth_mid_mv`,
`vth_lo_mv` (each slicer's switching point at its code, referred to its input); `prbs_symbols`,
`prbs_errors` (the logic's PRBS7 checker while locked, threshold training included) and
`prbs_symbols_done`, `prbs_errors_done` (the same since done_ui); `symbols` (decided so far).
A refused GetWave call returns 0 with `(notar_rx (error "..."))` as its out parameters.
