# NOTAR logic (rtl/)

SystemVerilog on the 625 MHz word clock `clk`, one module a file; each file's header gives its
algorithm, parameters and ports. `make logic-lint` lints it (Verilator `-Wall`) and synthesises
it in Yosys (`read_slang`, `synth`), failing on a warning or a latch.

```
din[23:0] --deser2--> therm[47:0] --therm2gray--> rx_word[31:0] --prbs7_pam4_chk--> lock, symbols, errors
 (1.25 GHz words,      (16 symbols x            (16 Gray symbols)
  both clk edges)       hi, mid, lo)
                           |
                           +--> thr_train (offset cancel, 1/8 and 7/8 medians, 2/3 rule) --+
 det_q --> boost_loop (dead-band up/down counter; det_rst, det_ck) -------------------------+--> train_seq --> codes
 APB <--> regs (codes, status, overrides, counts, time-outs) -------------------------------+    (boost, thr_*, os_en)
```

| module | what |
|---|---|
| `deser2` | 1:2 stage: the falling edge of `clk` takes the earlier 1.25 GHz word, the rising edge the later; assumes the demux words change a clock-to-q after each ck1g25 rise and both `clk` edges fall 400 ps after a ck1g25 rise |
| `therm2gray` | level = hi + mid + lo, Gray 0 -> 00, 1 -> 01, 2 -> 11, 3 -> 10 (notar/prbs.py); symbol i in `rx_word[2i+1:2i]`, symbol 0 the earliest; bubbles counted |
| `prbs7_pam4_chk` | self-synchronising PRBS7 (x^7 + x^6 + 1) acquisition, then a free-running generator; counts symbols and wrong symbols while locked; never locks on all zeros |
| `thr_train` | offset cancel and threshold training as "NOTAR work plan", interfaces 2 and 3, all three slicers at once; a step waits `LAT` word clocks, ignores `SETTLE` decisions, counts `N` decisions exactly |
| `boost_loop` | a vote: `det_rst` for `RST_CYC` clocks, integrate `INT_CYC` clocks, `det_ck` rises, `det_q` read after a two-flop synchroniser; +-`DB` net votes step the boost; `N_REV` reversals end the adaptation |
| `train_seq` | RESET, OFFSET, BOOST, THRESH, then DONE or FAILED; a time-out on each of OFFSET, BOOST, THRESH; status says which phase failed and why |
| `regs` | APB3 register block; the map is in rtl/regs.sv's header |
| `notar_core` | the top, ports as "NOTAR blocks and ports"; reset synchroniser; every output a flop |

On a failure training ends in FAILED and holds the safe codes: boost 0, thr_hi = thr_mid =
thr_lo = 64 (+1 mV), os_en = 0, det_rst = 1, det_ck = 0. These are also the reset values.
Register defaults: N_OS 64, SETTLE 8, LAT 4, N_THR 2048, INT_CYC 32, DB 3, N_REV 4,
BOOST_INIT 3, RST_CYC 2, time-outs OFFSET 1,024, BOOST 16,384, THRESH 16,384 word clocks.
A training at the defaults takes about 2,300 word clocks (3.7 us) when it succeeds.

## Benches

- `reset` (sign-off bench, `make reset`): benches/reset/run.py compiles rtl/ with Icarus
  (`-g2012`) and checks all 93 output bits of notar_core (rx_word 32, boost 3, thr_hi, thr_mid,
  thr_lo 7 each, os_en, det_ck, det_rst, prdata 32, pready, pslverr) for X or Z in reset and
  after it: `unknown_outputs`, `outputs_checked`.
- `logic` (sign-off bench, `make logic`): benches/logic/run.py verilates
  benches/logic/tb_logic.sv with rtl/ and the C++ model (model/notar_model.cpp,
  model/notar_model_dpi.cpp), parameters model/params_tt.txt and channel model/channel_s21.txt;
  seven cases (nominal channel, a channel beyond the CTLE's reach, a slicer offset near the DAC's
  end, one beyond it, the detector stuck, a reset in mid-training, restart and overrides) print
  PASS/FAIL a check, then `failures` and `cases`; the training trace goes to
  training_trace.csv and `make logic-plot` copies its plot to docs/plots/training_codes_vs_time.png.
- tests/test_logic_rtl.py (Icarus, known answers): rx_word carries the symbols sent in Gray and
  in time order; the checker counts each planted error once and does not lock on a stream that
  is not PRBS7. tests/test_logic_benches.py: the reset test finds a register left without reset,
  and fails on a compile error or a missing simulator; the plot script fails on a garbled trace.
- Fault `logic_dead_band_sign` (tests/faults/): the dead band's sign reversed; the logic bench
  must count failures.
