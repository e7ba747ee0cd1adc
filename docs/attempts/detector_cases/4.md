# detector_cases, attempt 4: the CTLE's boost capacitors on device capacitance

Rows: detector_cases (detector.cases, at least 2 a corner) and, on the same runs,
detector_sign (detector.sign_errors, at most 0). Bench `detector`. Tree: branch h/ctle4 from
a799b58 (the band filter of build 3b of attempt 3). Every run below is one bench at one corner
through `signoff sim signoff/notar.toml BENCH --corner C --out build/sim/NAME_C` on the
schematic (no extracted layout), in this branch's tree; the model's figures are the C++ model's
on that run's own extraction. Run folders: build/sim/ of branch h/ctle4.

## The cause that attempt 3 left
At ff the model's best code was 7, the top code, so best + 2 was no code and one case was
judged. The best codes were 5 / 4 / 7 at tt / ss / ff because the CTLE's boost zero
1/(Rs/2 Cs) followed res_scale x cap_scale (1.32 at ss, 0.72 at ff) while the channel stays
put: with the eyes flat near their optimum, the optimum lay at about 5 codes' worth of tt
capacitance at every corner, i.e. about 4 codes at ss and above 7 at ff.

## Device capacitance at the CTLE's nodes
One device of 100 fins, l = 20 nm, ac at 1 GHz, each corner's models and temperature
(calc/attempt4/mk_dev.py); the boost capacitor sits between the source node (0.23 V) and the
switch's drain (0 V):

| device, terminals | tt (aF a fin) | ss | ff | to ground |
|---|---|---|---|---|
| nmos_rvt, gate at the 0 V node, source and drain tied at 0.23 V (Vgs = -0.23 V) | 22.56 | 21.12 (0.936) | 24.00 (1.064) | none |
| the same, gate at 0.23 V, source and drain at 0 V | 23.79 | 23.74 (0.998) | 25.03 (1.052) | none |
| nmos_lvt, nmos_slvt, first way round | 22.56 | 0.936 | 1.064 | none |
| pmos_rvt, first way round (body at vdd) | 26.16 | 31.45 (1.202) | 25.98 (0.993) | none |
| pmos_slvt, first way round | 47.82 | 45.02 (0.941) | 52.35 (1.095) | none |

The nmos overlap capacitance with the gate on the low side is flat: 22.56 aF a fin at
Vgs = -0.10, -0.15, -0.23, -0.30 and -0.35 V, and 22.56 aF with the gate at vss and source and
drain at 0.45, 0.55 and 0.65 V (tt). The pmos devices were not used (pmos_rvt moves the wrong
way; pmos_slvt at Vsg = 0.23 V lies near its threshold, not checked for linearity).

## Calculation
With Cs all overlap capacitance, Rs x Cs moves by 1.15 x 0.936 = 1.076 at ss and 0.85 x 1.064 =
0.904 at ff, against 1.32 and 0.72. Build A (Cu = 24 fF as 1064 fins, switches 6 / 12 / 24 fins
as before) measured where each corner's optimum lies in codes of this capacitance: model best
codes 5 / 4 / 5 (eyes 40.97 / 41.56 / 40.12 mV at codes 4 / 5 / 6 at tt; 45.28 / 44.52 at 4 / 5
at ss; 35.03 / 37.46 / 36.27 at 4 / 5 / 6 at ff), optima near 4.9 / 4.3 / 5.2 codes. Scaling Cu
by 1.35 (and the switches with it, 8 / 16 / 32 fins, the same on-resistance times capacitance)
puts them at about 3.6 / 3.2 / 3.9: best codes 3 or 4 / 3 / 4, one code or more inside 2..5.

## Builds and figures
- A: Cu 1064 fins (24 fF), switches 6 / 12 / 24; band filter of 3b. Runs model_s1_*.
- B: Cu 1436 fins (32.4 fF), switches 8 / 16 / 32; band filter of 3b. Runs model_a_*,
  detector_a_*.
- D: CTLE of B; band filter with every capacitor a kit device: Cser 96 fins, Cdh an nmos_rvt of
  52 fins with its gate at vss (overlap to vss), low band 100 fins of nmos_slvt gate in inversion
  and 288 fins of nmos_rvt overlap to vss. Runs det_blocks_d_*, model_d_*, detector_d_*.
- F (final): CTLE of B; band filter with Cser 96 fins (2.17 fF), Cdh 1.17 fF x cap_scale, the
  low band's capacitor across lpp / lpn as two nmos_rvt of 144 fins (6.50 fF differential, one
  each way round, Vgs = Vds = 0), no capacitor to vss in the low band. Runs det_blocks_f_*,
  model_f_*, detector_f_*, ctle_budget_f_*, lane_f_*, ctle_f_*.

Bench ctle for builds A, B and D ran in the bench's default folder (build/signoff/
notar.sim.ctle), since overwritten; their figures below are as the bench printed them.

Bench ctle (peaking at 5 GHz over 10 MHz, dB, codes 0 / 7; monotonic codes):

| build | tt | ss | ff |
|---|---|---|---|
| A | 0.766 / 7.473, 8 | 0.727 / 7.072, 8 | 0.779 / 7.305, 8 |
| B | 0.765 / 8.598, 8 | 0.728 / 8.084, 8 | 0.779 / 8.470, 8 |
| F | 0.759 / 8.591, 8 | 0.721 / 8.077, 8 | 0.773 / 8.464, 8 |

Rows ctle_peaking_min_code (at most 1 dB), ctle_peaking_max_code (at least 6 dB) and
ctle_monotonic (8) met at every corner for every build. Build F, every code (dB): tt 0.76 2.47
4.08 5.39 6.46 7.32 8.02 8.59; ss 0.72 2.44 3.96 5.17 6.15 6.92 7.56 8.08; ff 0.77 2.33 3.88
5.19 6.28 7.15 7.87 8.46; DC gain -10.20 / -10.24 / -10.36 dB, output common mode 0.548 / 0.492 /
0.605 V (runs ctle_f_*).

Bench model (the model's eyes per code, mV; best_boost_code; the logic's trained boost code;
rows thresholds_trained in DAC steps and ramp_errors):

| build | corner | eyes, codes 0..7 | best | trained | thr. steps | ramp errors |
|---|---|---|---|---|---|---|
| A | tt | 5.1 14.6 24.0 34.7 41.0 41.6 40.1 37.2 | 5 | 6 | 0.713 | 0 |
| A | ss | 4.3 16.0 26.2 37.4 45.3 44.5 42.6 39.5 | 4 | 5 | 0.194 | 0 |
| A | ff | 5.7 12.6 20.0 28.8 35.0 37.5 36.3 34.7 | 5 | 7 | 0.635 | 0 |
| B | tt | 5.1 17.7 31.6 41.3 40.9 37.9 34.0 30.7 | 3 | 5 | 0.504 | 0 |
| B | ss | 4.3 19.4 34.1 45.5 44.2 40.4 36.5 33.3 | 3 | 4 | 0.862 | 0 |
| B | ff | 5.7 15.0 26.3 35.4 37.1 35.4 32.1 29.2 | 4 | 7 | 0.507 | **1** |
| D | tt | 5.1 17.7 31.6 41.3 40.9 38.0 34.0 30.8 | 3 | 3 | 0.214 | 0 |
| D | ss | 4.2 19.3 34.0 45.5 44.2 40.5 36.6 33.3 | 3 | 3 | 0.737 | 0 |
| D | ff | 5.7 14.9 26.3 35.4 37.1 35.4 32.1 29.1 | 4 | 4 | 0.510 | 0 |
| F | tt | 5.1 17.7 31.6 41.3 40.9 38.0 34.0 30.8 | 3 | 3 | 0.214 | 0 |
| F | ss | 4.2 19.4 34.0 45.5 44.2 40.5 36.6 33.3 | 3 | 3 | 0.734 | 0 |
| F | ff | 5.6 14.9 26.3 35.4 37.1 35.4 32.1 29.1 | 4 | 5 | 0.401 | 0 |

Build B puts the best codes at 3 / 3 / 4, but the band filter of 3b, tuned to the old spread,
balances above the best codes (line calculation 4.51 / 3.52 / above 7), so the logic trains
boost 5 / 4 / 7 and at ff the ramp at code 7 makes one error in 10^6 symbols (row ramp_errors
missed).

### The band filter again
On build B's ac with bands fixed in frequency (4.39 GHz, 300 MHz; calc/attempt4/bands_fixed.py)
the band ratio at the optima (codes about 3.5 / 3.3 / 4.0) is 2.84 / 2.56 / 3.10: with the CTLE
on device capacitance the spectrum at the best code hardly moves, so the bands should hardly move
either. The band calculation over structures (calc/attempt4/search.py; overlap 0.936 / 1.064,
gate in inversion 0.817 / 1.258, passives res_scale / cap_scale) on build B's ac (detector_a_*)
gives, at the model's best codes 3 / 3 / 4 (margins in the band ratio at best - 2 / best + 2):

| band filter (weight g_hp at tt) | balance code tt / ss / ff | margins % tt; ss; ff | least % |
|---|---|---|---|
| 3b as built (0.548) | 4.50 / 3.52 / none | 108, 7; 71, 24; 111, -9 | -9 |
| 3b structure, weight only (0.620) | 3.03 / 2.16 / 4.80 | 62, 37; 32, 61; 67, 15 | 15 |
| D: all device, Cdh overlap, low band 50 % inversion (0.600) | 3.40 / 3.27 / 4.13 | 73, 29; 63, 28; 53, 28 | 28 |
| F: Cdh scaled, low band all overlap (0.600) | 3.40 / 3.25 / 4.40 | 73, 29; 62, 29; 59, 22 | 22 |

The weight alone leaves ss's balance below its best code (the logic would train 2 there).

Build D: block bench high band 4.40 / 4.08 / 4.88 GHz, gain 0.599 / 0.598 / 0.600, low band
300 / 297 / 304 MHz. Model bench: trained 3 / 3 / 4, ramp 0 errors. Detector bench (integrator,
first / last decision, mV): tt lo (code 1) +0.304 / +0.386; ss lo +0.354 / +0.372, ss hi (code 5)
-0.541 / -0.524; ff lo (code 2) **-0.221 / -0.066** (read "less boost": a sign error). The runs
at tt hi and ff hi were stopped. Against the time-domain model (predict_decision on the run's ac
and block figures) the transistors read -0.43 / -0.48 mV (tt), -0.12 / -0.18 mV (ss) and
-0.81 / -0.82 mV (ff) lower. Cause: the gate current of the MOS capacitors to vss. An operating
point of the band filter with its two rectifiers (490 ohm sources at the CTLE common mode;
calc/attempt4/op_band_filter_tt.sp and the same at ss and ff) puts lpp 51 / 34 / 83 uV below hpp
and the low band's rectifier output 50 / 33 / 81 uV below the high band's at tt / ss / ff (3b's
filter: 0.73 / 0.97 / 0.73 uV; build F: under 0.01 uV): through Rlp's 40 kohm the gates of the
low band pull its DC level down, and the rectifiers pass the common mode to their outputs. Times
the integrator's DC gain (about 6) that is 0.30 / 0.17 / 0.49 mV toward "less boost"
(docs/failures/detector-mos-capacitor-gate-current.md).

Build F keeps D's weight and overlap capacitors but puts no DC voltage across any MOS capacitor:
Cdh back to a scaled capacitor (1.17 fF), the low band's capacitance across lpp / lpn.
calc/attempt4/predict_f.py chose it: weight 0.600 at tt for the largest least integrator figure.

### Figures of build F
Block bench det_blocks (det_blocks_f_*): high band 4.41 / 3.80 / 5.22 GHz, gain 0.599 / 0.557 /
0.643; low band 300 / 278 / 332 MHz, gain 1.000.

Detector bench (detector_f_*; int = integrator output difference at the first / last decision,
model = predict_decision on the run's ac and block figures, rect = mean rectifier difference):

| corner | best (model) | balance_code | case | code | int mV | model mV | rect mV | det_q | right |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 3.43 | lo | 1 | +0.742 / +0.868 | +0.731 / +0.868 | +0.200 | 1, 1 | yes |
| tt |   |      | hi | 5 | -0.618 / -0.492 | -0.665 / -0.517 | -0.093 | 0, 0 | yes |
| ss | 3 | 3.27 | lo | 1 | +0.573 / +0.634 | +0.439 / +0.515 | +0.201 | 1, 1 | yes |
| ss |   |      | hi | 5 | -0.267 / -0.221 | -0.411 / -0.338 | -0.036 | 0, 0 | yes |
| ff | 4 | 4.46 | lo | 2 | +0.587 / +0.797 | +0.694 / +0.886 | +0.144 | 1, 1 | yes |
| ff |   |      | hi | 6 | -0.679 / -0.436 | -0.646 / -0.411 | -0.102 | 0, 0 | yes |

sign_errors 0 / 0 / 0, cases 2 / 2 / 2 at tt / ss / ff: rows detector_cases and detector_sign
met at every corner. detector_cpu_s 533 / 538 / 534; detector supply 28.8 / 27.9 / 29.9 uA.
The smallest integrator figure of a case is 0.22 mV (ss, best + 2); the line calculation's
ratio margins are 74 / 28 % (tt), 63 / 29 % (ss), 60 / 21 % (ff). The transistors now differ
from the time-domain model by -0.11 .. +0.14 mV; with the earlier filters (capacitors to vss in
the low band, 3b and main's RC filter) they read -0.2 / 0 / -0.4 mV (attempt 3, and build B: tt -0.17
/ -0.19, ss +0.02 / -0.04, ff -0.40 / -0.37 at lo / hi); that offset is gone here, and why the
filters without MOS gate current (main's RC one) had it is not isolated.

Bench ctle_budget (ctle_budget_f_*; the lane's design calculation, best code 4 at every
corner, codes 2..6): smallest margin 15.0 mV (tt, code 6), 11.4 mV (ss, code 6), 25.4 mV (ff,
code 6); positive at every corner, above the 10 mV aim. budget_cpu_s 92 / 91 / 91.

## Lane
Bench lane (lane_f_*; the whole transistor lane, 170 symbols, 137 compared, with the codes
that the logic trains on the model of the same corner; wall 30 / 31 / 31 min, three at once):

| corner | trained boost | thresholds hi / mid / lo | symbol errors | eye height mV (eyes 0 / 1 / 2) | eye width UI | pJ/bit | model eye error % | lane_cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 86 / 64 / 41 | 0 | 41.6 (42.2 / 43.2 / 41.6) | 0.754 | 0.0602 | 3.51 | 1255 |
| ss | 3 | 89 / 64 / 37 | 0 | 42.6 (43.3 / 44.0 / 42.6) | 0.731 | 0.0526 | 7.32 | 1252 |
| ff | 5 | 86 / 64 / 41 | 0 | 37.6 (37.6 / 38.7 / 38.2) | 0.759 | 0.0715 | 8.65 | 1304 |

Rows lane_prbs_tt, lane_prbs, lane_symbols, eye_height, eye_width, energy, model_agreement,
channel_loss (7.15 dB) and driver_swing (500 mV) met at each corner given; energy_stretch met.
With --corner, signoff sim also ran the stretch row eye_height_wires_doubled (cwire 0.3 fF) at
each of the three corners, so six lane transients ran at once; those three runs were stopped
after about 14 CPU minutes to keep to three at a time, and that stretch row has no figure here.

## Verdict
Every check passes on build F: bench ctle (peaking rows and 8 monotonic codes at tt / ss / ff),
bench model (best codes 3 / 3 / 4, thresholds_trained 0.214 / 0.734 / 0.401 steps, 0 ramp
errors), bench detector (sign_errors 0 and cases 2 at every corner: rows detector_cases and
detector_sign met), bench ctle_budget (smallest margin 15.0 / 11.4 / 25.4 mV) and bench lane
(0 symbol errors, eye rows met). Not run: the fault ctle_boost_weights_swapped through signoff
(its patch, regenerated for the new lines, applied to the tree and run by bench ctle at ss:
ctle_monotonic 4 codes, missed as it should; build/sim/ctle_ss_fault); the stretch row
eye_height_wires_doubled (above); model/params_tt.txt (the logic bench's and the IBIS-AMI
library's input, `make model-params-tt`) still holds the previous CTLE's extraction.
