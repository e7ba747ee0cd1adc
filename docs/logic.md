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
| `boost_loop` | a vote: `det_rst` for `RST_CYC` clocks, integrate `INT_CYC` clocks, `det_ck` rises, `det_q` read after a two-flop synchroniser; +-`DB` net votes step the boost; `N_REV` reversals end the adaptation, and so do `N_REV` steps in a row asked past 0 or 7 (converged at the limit, `at_limit`) |
| `train_seq` | RESET, OFFSET, BOOST, THRESH, LINK, then DONE or FAILED; a time-out on each of OFFSET, BOOST, THRESH, LINK; status says which phase failed and why, and whether the boost ended at its limit |
| `regs` | APB3 register block; the map is in rtl/regs.sv's header |
| `notar_core` | the top, ports as "NOTAR blocks and ports"; reset synchroniser; every output a flop |

## The boost at its limit, the link check

The CTLE's boost has 8 codes. On a channel where more boost would still help, the best code is
the top one, 7, and the detector asks for more boost at every code (the model of
model/params_tt.txt on a channel 1.8 times the project's, channel_length 1.8: eyes 26.1 mV at
code 6 and 28.2 mV at code 7). The detector asking past the rail is no failure in
itself: a link that does not work is. So:

- BOOST: `boost_loop` ends the adaptation either at the detector's balance point (`N_REV`
  reversals) or at a rail: `N_REV` steps in a row asked beyond 0 or 7 while the boost is held
  there. The latter is "converged at the limit": STATUS[14] `boost at limit` is set, and
  training goes on to THRESH with the boost at the rail. BOOST fails only by its time-out (a
  detector that never settles), with cause out of reach if it pushed against a rail meanwhile.
- THRESH: besides a median at the DAC's end (out of reach), the medians show the eye closed
  when an outer median lies within `EYE_MIN` - 1 codes of its slicer's offset code
  (med_hi < off_hi + EYE_MIN or med_lo > off_lo - EYE_MIN; EYE_MIN, CNT_THR[22:16], default 6
  codes, 12 mV of the nominal DAC law; the project's channel at tt gives 38 and 40 codes):
  FAILED in THRESH, cause eye closed.
- LINK (phase 7, run between THRESH and DONE; numbered 7 so that DONE and FAILED keep 5 and 6):
  with the trained codes held, 32 word clocks pass (the codes' way through the lane, the
  demux and the checker's pipeline), then the PRBS7 PAM4 checker must lock and compare
  `N_LINK` symbols (LINK[19:0], default 16,384, in words of 16) with no wrong symbol within
  `TO_LINK` (TO_B[31:16], default 1,024 units of 16 word clocks). A word with a wrong symbol
  ends FAILED at once (cause link errors); the time-out with no word compared ends FAILED (cause
  no lock, with time-out); DONE when `N_LINK` symbols compared clean (LINK_SYM reads the count).
  Zero errors in 16,384 symbols bounds the symbol error ratio below 1.8e-4 at 95 % confidence:
  a check that the link works, not a BER measurement (the PRBS counters do that afterwards).

fail_cause (STATUS[9:8] and [29:27]): bit 0 time-out, 1 out of reach, 2 eye closed, 3 no lock,
4 link errors; fail_phase (STATUS[7:5]) 2 OFFSET, 3 BOOST, 4 THRESH, 7 LINK.

A channel beyond the CTLE's reach (the logic bench's case b, channel_length 3): the detector
asks for more boost at every code, the loop converges at the limit 7, the medians lie 14 and
15 codes from the offsets (medians hi/lo 78/48 at tt: the slicers see the smeared levels, so
EYE_MIN's few codes do not call the eye closed), and the link check fails: the PRBS7 checker never locks within its time-out (fail_phase 7, fail_cause 9 = no
lock + time-out). Training ends FAILED with the safe codes after about 18,600 word clocks.

## Failure and reset

On a failure training ends in FAILED and holds the safe codes: boost 0, thr_hi = thr_mid =
thr_lo = 64 (+1 mV), os_en = 0, det_rst = 1, det_ck = 0. These are also the reset values.
Register defaults: N_OS 64, SETTLE 8, LAT 4, N_THR 2048, EYE_MIN 6, N_LINK 16,384, INT_CYC 32,
DB 3, N_REV 4, BOOST_INIT 3, RST_CYC 2, time-outs OFFSET 1,024, BOOST 16,384, THRESH 16,384,
LINK 16,384 word clocks. A training at the defaults takes 3,100 to 4,700 word clocks (5 to 7.5 us)
in the logic bench's cases that succeed, the link check's 1,024 word clocks and settling
included; a failed link check ends after its time-out, about 18,600 word clocks (30 us).

## Benches

- `reset` (sign-off bench, `make reset`): benches/reset/run.py compiles rtl/ with Icarus
  (`-g2012`) and checks all 93 output bits of notar_core (rx_word 32, boost 3, thr_hi, thr_mid,
  thr_lo 7 each, os_en, det_ck, det_rst, prdata 32, pready, pslverr) for X or Z in reset and
  after it, and reads STATUS, LINK and LINK_SYM through the APB so that prdata carries the
  status bits (fail_cause, boost at limit, ...): `unknown_outputs`, `outputs_checked`.
- `logic` (sign-off bench, `make logic`): benches/logic/run.py verilates
  benches/logic/tb_logic.sv with rtl/ and the C++ model (model/notar_model.cpp,
  model/notar_model_dpi.cpp), parameters model/params_tt.txt and channel model/channel_s21.txt;
  ten cases (a nominal channel, b a channel beyond the CTLE's reach: FAILED by the link check,
  c a slicer offset near the DAC's end, d one beyond it, e the detector stuck at 1: DONE at
  boost 7 at the limit, the link works there, f a reset in mid-training, g restart and
  overrides, h the best boost at the rail: channel_length 1.8, DONE with boost 7 and the limit
  flag, i the detector stuck at 0: boost 0 at the limit, FAILED by the link check, j EYE_MIN
  raised to 64: FAILED in THRESH, eye closed) print PASS/FAIL a check, then `failures` and
  `cases`; the training trace goes to
  training_trace.csv and `make logic-plot` copies its plot to docs/plots/training_codes_vs_time.png.
- tests/test_logic_rtl.py (Icarus, known answers): rx_word carries the symbols sent in Gray and
  in time order; the checker counts each planted error once and does not lock on a stream that
  is not PRBS7. tests/test_logic_benches.py: the reset test finds a code register and a
  register field (N_LINK, seen only through prdata) left without reset, and fails on a compile
  error or a missing simulator; the plot script fails on a garbled trace.
- Fault `logic_dead_band_sign` (tests/faults/): the dead band's sign reversed; the logic bench
  must count failures.

## Logic layout (OpenROAD)

What runs (sign-off bench `flow`, `make flow`; `flow/run.py`): rtl/ through the stock
OpenROAD flow for ASAP7 (OpenROAD-flow-scripts, `make -f $FLOW_HOME/Makefile` with
`flow/config.mk`), every output in the bench's work folder (`$SIGNOFF_DIR`, or build/flow by
hand; the stock flow's WORK_HOME is its orfs/ folder). Synthesis in Yosys (`read_slang`) at the
slow Liberty (CORNER = WC: SS, 0.63 V, 100 C), ABC aimed at 1,600 ps; a square core at 40 %
utilisation, placement density 5 % above its lower bound (0.497), so that the cells spread over
the whole core; clock tree; repair at both corners (CORNERS = slow fast:
SS, and FF at 0.77 V, 25 C) with 20 ps of hold margin and no last-gasp pass; global and
detailed routing on M2 to M7; OpenRCX extraction; GDS streamed by KLayout. Then `flow/sta.tcl`
times the routed layout (6_final.odb with the extracted 6_final.spef) with one corner's
Liberty loaded at a time, the SDC read again and clocks propagated: `report_worst_slack -max`
and `-min` (recovery and removal included), the clock's period as STA holds it, and the derate
from STA's own `write_sdc`. `flow/figures.py` reads the figures from the flow's reports: the
detailed router's last count of violations (5_2_route.log; its DRC report must list as many),
the slacks, the period and the least derate. A missing report, an unparsed line, or a driver
with loads that the parasitics leave out fails the bench.

Constraints (`flow/notar_core.sdc`, in ps and fF): `clk` 1,600 ps (625 MHz), 20 ps of setup
and 10 ps of hold uncertainty; derates early 0.95 and late 1.05 on cells and nets. `din`:
400 ps after each `clk` edge nominally (the demux words change a clock-to-q after each ck1g25
rise, and both `clk` edges lie 400 ps after a ck1g25 rise), constrained against both edges with
a late delay of 500 ps (about 30 ps of the demux latch's clock-to-q at ss, and 70 ps of phase
error between ck1g25 and `clk`) and an early delay of 300 ps (100 ps of phase error, no
clock-to-q credit). The delays count from the `clk` port, so the logic's own clock tree
(about 190 ps to the registers at slow) comes out of the window. APB inputs 640 ps late, 50 ps
early; `rst_n` and `det_q` at 0 ps with no hold check (each enters a two-flop synchroniser);
`rx_word` 400 ps (a quarter of the period) for the receiver's wires and setup, and 20 ps of hold; the analog
controls (boost, thr_hi/mid/lo, os_en, det_ck, det_rst) half a period; APB outputs 640 ps;
BUFx2 drivers and 5 fF loads at the ports.

Figures of the routed layout (OpenRCX parasitics of the layout, the kit's slow and fast
Liberty), from `signoff sim signoff/notar.toml flow --corner tt` on this tree,
2026-12-19, 11:48 to 12:06 UTC:

| figure | value | worst path |
|---|---|---|
| route_violations | 0 | detailed routing passes: 1,777, 146, 91, 0 violations |
| setup_slack_slow_ns | +0.1096 | rx_word to the PRBS7 checker's count of wrong symbols in a word (nerr_q: 16 conditional increments through the kit's half and full adders) |
| hold_slack_slow_ns | +0.0547 | det_q's synchroniser, first stage to second |
| setup_slack_fast_ns | +0.3339 | din (launched on the falling edge) to deser2's rising-edge register |
| hold_slack_fast_ns | +0.0197 | det_q's synchroniser, first stage to second |
| derate_pct | 5 | early 0.95, late 1.05, cells and nets |
| period_ns | 1.6 | |

Size: 8,364 cells besides fill and tap cells (918 flops, 4,635 multi-input gates, 1,166
inverters, 637 timing-repair buffers of which 319 for hold, 71 clock buffers and 41 clock
inverters, 896 tie cells: the kit's flop with an asynchronous reset, DFFASRHQNx1, has both a
set and a reset pin, and 894 of them hold the unused one), 1,043 um^2 of cells with the tap cells, in a core of 2,338 um^2 (die 50.5 um
square); 30 mm of routed wire. The layout's picture, `docs/plots/logic_layout.png`, is drawn by
`flow/plot_layout.py` from that run's 6_final.gds (metal layers M1 to M7; `make flow-plot`
copies the last `make flow`'s picture).

CPU time: 1,844 CPU s for the whole bench (bench_cpu_s; 18 minutes on 2 threads), of which
detailed routing 1,450 s (its first two passes, which reroute every net, 8.5 and 8.2 CPU
minutes), global routing with its pin access and repair 151 s, placement 77 s, synthesis 27 s,
clock tree 23 s, the two timing runs 20 s. The flow writes no stage timing summaries and runs no
IR-drop analysis (SKIP_REPORT_METRICS, empty PWR_NETS_VOLTAGES and GND_NETS_VOLTAGES). Two
earlier runs on the same tree with the core at 45 % and the placement density at 0.60 (cells on
about four fifths of the core): `signoff sim` at 11:22 UTC gave 0 violations, setup +0.1296 /
+0.3315 ns and hold +0.0631 / +0.0227 ns at slow / fast, in 2,139 CPU s (1,672 s of detailed
routing, passes 1,798, 197, 91, 1, 1, 0 violations); by hand, with the stage summaries and the
IR-drop analysis on, the same layout in 2,650 CPU s. The router's first pass cost the same
8.5 CPU minutes in both placements; the spread one reached 0 violations in four passes
instead of six. CPU times move with
the machine's load by 10 to 20 % (synthesis, the same work each time, took 25 and 19 CPU s).
