# NOTAR: levels and timing between blocks

What each block may assume of its neighbours. Every block file restates the
levels that it relies on in its header; this page is where they are agreed.
Figures marked "target" are design aims; the benches print what the blocks do.

## Corners (from the locked limits)

| corner | models | vdd | temp | res_scale | cap_scale | cwire |
|---|---|---|---|---|---|---|
| tt | 7nm_TT | 0.700 V | 25 C | 1.00 | 1.00 | 0.15 fF |
| ss | 7nm_SS | 0.665 V | 100 C | 1.15 | 1.15 | 0.15 fF |
| ff | 7nm_FF | 0.735 V | 0 C | 0.85 | 0.85 | 0.15 fF |

The stretch row doubles `cwire` to 0.3 fF at the slow corner.

## Conventions of every block file
- `circuits/NAME.sp` holds `.subckt NAME` with the ports of the block list, in that order.
- Transistors are ASAP7 BSIM-CMG (`nmos_rvt`, `nmos_lvt`, `nmos_slvt`, `pmos_*`), `l=20n`,
  whole fins, instance names starting with `N`; NMOS bulk to `vss`, PMOS bulk to `vdd`.
- Every R is `{VALUE*res_scale}`, every C is `{VALUE*cap_scale}`; nothing else is ideal.
  No B, E, F, G, H sources, no S/W switches, no XSPICE inside a block.
- Every internal net and every output port carries `Cw_<net> <net> vss {cwire}`, collected at
  the end of the file. Inputs are loaded by the block that drives them.

## Bias
- The bench pushes `iref` = 20 uA into `rx_bias.iref` (a current source with 1 Mohm across it).
- `vbn` is the gate of a diode-connected `nmos_lvt nfin=4` in `rx_bias` carrying `iref`: an
  `nmos_lvt` fin on `vbn` with its drain near `vbn` carries 5 uA. Every NMOS current source
  (CTLE tails, DAC units) mirrors `vbn` with `nmos_lvt` fins.
- `vtt` (termination centre tap) targets 0.45 V at tt. The bench driver's common mode is 0.45 V.

## Data path levels
- Pads: 500 mVppd at the driver's matched load, through the 7 dB channel, common mode near 0.45 V.
- CTLE output (`outp`/`outn`, the slicer inputs): common mode vdd - 0.15 V (target, about 0.55 V at
  tt), tracking vdd as a resistor drop from vdd; DC gain about -10 dB, so the outer PAM4 level at the
  slicer inputs is 60 to 90 mV differential at the boost codes within two of the one that suits the
  channel, and its median plus three sigma of raw slicer offset lies inside the DAC's +-127 mV with
  10 mV or more to spare (see "CTLE gain against the DAC's reach" below).
- `thr_dac` outputs `thp`/`thn`: common mode within 30 mV of the CTLE output common mode at every
  corner (a resistor network from vdd with a fixed-current sink), difference set by the 7-bit code.
- Slicer threshold for DAC code k: (2k - 127) mV at vdd = 0.70 V, input-referred; `q` = 1 when
  `inp - inn` exceeds it. The step is a supply ratio, 2 mV x vdd / 0.70 V (1.90 / 2.10 mV at the
  ss / ff supplies); the slicer_dc and thr_dac_dc benches print it at each corner.

## Clocks (all from the bench, each through its own `clk_buf`)
- Each bench clock is a 0 to vdd square wave with 15 ps edges behind 50 ohm, into a `clk_buf`.
- `ck10` (10 GHz): the slicers evaluate while it is high; its rising edge at the slicer is the
  sampling instant, placed at the eye centre by the lane bench.
- Slicer `q` is full-swing CMOS, held from one evaluation to the next (output SR latch): it
  changes a clock-to-q delay after each `ck10` rise and stays for one unit interval (100 ps).
- `ck5`/`ck5b` (5 GHz), `ck2g5`/`ck2g5b`, `ck1g25`/`ck1g25b`: the demux's phases, as its file
  states (first stage samples mid-bit; each slower clock toggles at a falling edge of the one above).

## Boost detector (band-energy balance)

What the band-energy detector reads, and what its figures mean (blocks: `band_filter`,
`rectifier` x 2, `integrator`, `det_cmp`, hung on the CTLE outputs inside `rx_lane` on their
own supply sense source `vs_det`).

- Sign: `det_q` = 1 asks for more boost (the low band's weighted mean square exceeds the high
  band's: the CTLE output is under-equalised), 0 for less. `det_rst` = 1 clears the
  integrator's output difference (level-sensitive); `det_cmp` decides at each rising edge of
  `det_ck` and holds `det_q` until the next. Both come from the logic as CMOS levels.
- Levels: band outputs at the CTLE output common mode (0.49..0.61 V); rectifier outputs
  `out0` about 0.35 V at tt with up to about 0.5 mV of signal; integrator outputs vdd - 0.25 V x
  res_scale (0.45 / 0.38 / 0.52 V tt / ss / ff), comparator input the same.
- Supply: 30 uA at tt (two rectifiers and the integrator, 10 uA each from `vbn`; the
  comparator is dynamic), 21 uW, about 0.001 pJ/bit at 20 Gb/s.
- Load on the CTLE outputs: about 10 kohm a side at 5 GHz (0.4 dB of the CTLE's gain there),
  50 kohm at DC, 2.2 fF of series capacitance (bench `ctle` at ss: peaking 0.721 / 8.077 dB
  at codes 0 / 7 with this band filter and the CTLE of overlap boost capacitors, 0.728 /
  8.084 dB with the band filter before it; the record "detector_cases, attempt 4").

Model (figures of the block bench `det_blocks`, printed under these names by
`python3 -m notar.bench --mode detector`, and read by the C++ model):

    high band  H = bf_hp_gain (s/w) / (1 + s/w),  w = 2 pi bf_hp_corner_hz
    low band   H = bf_lp_gain / (1 + s/w),        w = 2 pi bf_lp_corner_hz
    rectifier  out - rect_out0_v = rect_k_v_per_v2 <(inp - inn)^2>   (mean over about 1 ns)
    integrator d(outp - outn)/dt = int_gain_per_s ((inp - inn) + int_offset_v) - (outp - outn)/int_tau_s
               (inp: the low band's rectifier, inn: the high band's)
    det_cmp    det_q = 1 when outp - outn > cmp_offset_v at the rise of det_ck

Choice of the bands and the weight (notar/det_bands.py; rerun it with
`python3 -m notar.det_bands RUNDIR ... --best CODE ...` on the ac files that the lane or the
detector bench writes, `boost_ac_<code>.txt`, after the CTLE changes; with `--best` it prints
each case's margin and the least of them):
1. Each code's transfer H_k(f) from the driver to the CTLE output is the ac of driver,
   channel, pads, termination and CTLE with its whole load (the detector bench's first step).
2. The CTLE output's spectrum for the bench's pattern is the line spectrum of one PRBS7 PAM4
   period (127 symbols, lines every 78.7 MHz, the symbols' DFT repeated every 10 GHz times
   the pulse and edge shape) times |H_k|^2; for random PAM4 it is the continuous
   2 var UI sinc^2(f UI) sinc^2(f t_edge) |H_k|^2. Each band's mean square is that spectrum
   through the first-order band.
3. With unit pass gains the ratio R_k = <hp^2> / <lp^2> rises with the code, by 10 to 30 % a
   code (bands at 4.39 GHz and 0.30 GHz, tt, the CTLE of overlap boost capacitors: R = 1.25 ..
   4.36 over codes 0..7).
4. The balance g_lp^2 <lp^2> = g_hp^2 <hp^2> falls at R = (g_lp / g_hp)^2. Its margin at a
   case is ln(w / R) at best - 2 and ln(R / w) at best + 2 (w = (g_lp / g_hp)^2;
   det_bands.case_margins), printed as a percentage of the ratio.
5. The corner spread (docs/failures/detector-bands-move-with-rc-spread.md): bands of R x C
   move by 0.76 / 1.38 at ss / ff against a spectrum that stays put; RC bands with one weight
   left 2.3 % of margin at best (attempts 1 and 2, docs/attempts/detector_cases/). The kit's
   device capacitances follow its process corner, not cap_scale: an nmos_rvt's overlap
   capacitance at Vgs = 0 is 0.936 / 1.064 of tt at ss / ff. The CTLE's boost capacitors are
   such overlap capacitances (its R C moves by 1.076 / 0.904, not 1.32 / 0.72), so the CTLE
   output's spectrum at each corner's best code hardly moves: bands fixed in frequency would
   give R 2.84 / 2.56 / 3.10 at the eyes' optima at tt / ss / ff. The band filter takes the
   high band's series capacitor (so the weight falls as cap_scale rises: g_hp 0.599 / 0.557 /
   0.643 at tt / ss / ff, which lifts the balance at ss and lowers it at ff) and the whole low
   band's capacitor, across lpp / lpn (its corner moves by 0.93 / 1.11), from overlap
   capacitances with no DC voltage across them.
6. A MOS capacitor with the common mode across it (to vss) leaks gate current that shifts the
   band's DC level and reads as an offset toward "less boost" (0.17 to 0.49 mV at the
   integrator for the capacitors of one trial build; docs/failures/
   detector-mos-capacitor-gate-current.md). With the present filter the transistors agree
   with the detector's time-domain model (predict_decision) within -0.11 .. +0.14 mV at the
   integrator; the earlier filters read -0.2 / 0 / -0.4 mV at tt / ss / ff against it (cause
   not isolated). The weight 0.600 at tt puts the line calculation's balance_code at
   3.43 / 3.27 / 4.46 against the model's best codes 3 / 3 / 4, with 21 % or more of ratio
   margin at every case. The locked corners pair the slow devices with +15 % passives; a part
   whose oxide and passive spreads fell the other way round would move the balance the other
   way, and no row runs such a part.

Offset budget. The detector bench's integrator figures at best - 2 / best + 2 (first and
last decision) are +0.74 / +0.87 and -0.62 / -0.49 mV at tt, +0.57 / +0.63 and -0.27 / -0.22 mV
at ss, +0.59 / +0.80 and -0.68 / -0.44 mV at ff, the rectifier differences +0.20 / -0.09 (tt),
+0.20 / -0.04 (ss), +0.14 / -0.10 mV (ff). So the detector's whole offset, referred to the
integrator's output at the decision, must stay below about 0.22 mV, or about 0.04 mV at the
rectifier outputs: the rectifiers' out0 difference plus the integrator's input offset plus
the comparator's offset divided by the integrator's gain over the window (int_gain_per_s x
int_tau_s x (1 - exp(-12.7 ns / int_tau_s)), about 4.7 at tt). The nominal circuit is
symmetric: the block bench prints int_offset_v and cmp_offset_v below 1 nV at tt. Random
mismatch at ASAP7's 15 mV / sqrt(nfin) threshold sigma would give about 7.5 mV (two
rectifiers' followers, 4 fins each), 7.5 mV (integrator pair, 8 fins) and 1.3 mV (comparator,
6 mV over 4.7): about 11 mV sigma, some 250 times the budget. No row runs the detector under
mismatch; to hold its sign under mismatch it needs an offset cancel (the logic swapping the
bands between the two rectifiers and the integrator's inputs on alternate windows, so that the
offsets cancel in the pair of decisions) or far larger devices. Neither is built.

detector_cases: the model's best codes are 3 / 3 / 4 at tt / ss / ff (the CTLE of overlap
boost capacitors), so both cases lie within 0..7 at every corner (with the scaled boost
capacitors before it ff's best code was 7 and one case was judged there).

Bench `detector` (`python3 -m notar.bench --mode detector`): the block figures; the best code
from the model's eyes (notar/model_params.py extraction at the corner with this run's detector
figures, then build/model/notar_model eyes; best_code_source = 0; `--best design` puts the
lane's ac design calculation in its place while designing, best_code_source = 1); the band table; then a transient at best - 2 and best + 2 with
det_rst high to 1.5 ns (T_RST in notar/detector.py) and det_ck rising one PRBS7 period
(12.7 ns) later and 0.8 ns before that. sign_errors counts the cases where a decision differs
from "more boost below the best, less above". A case whose transient aborts at the 2 ps
largest step runs again at 1 ps (case_<lo|hi>_max_step_ps). CPU: 533 s at tt, 538 s at ss,
534 s at ff (two cases each, 2 ps steps).

## CTLE gain against the DAC's reach
The threshold training (as the specification describes it) steps the upper and lower slicers' DAC
codes to the medians of the outer PAM4 levels as each slicer sees them: the level's median plus the
slicer's raw offset. So at every boost code that the boost loop may leave (two either side of the
best), the farther outer median plus three sigma of raw slicer offset must lie inside the DAC's
+-127 mV. The slicer's raw input-referred offset sigma is taken as 8.5 mV (the mismatch law of the
specification on the slicer's devices; its mismatch bench measures it), three sigma 25.5 mV; the
DAC's step is taken as 2 mV at every corner (the law above). The aim is 10 mV of margin or more.

How the figures are made: bench `ctle_budget` (`notar/ctle_budget.py`, `make ctle-budget`, or
`signoff sim signoff/notar.toml ctle_budget --corner CORNER`) runs the lane's own boost calculation
(the ac of driver, channel and whole transistor lane at each code, through the corner's header and
netlist, as the lane bench does), forms each code's pulse response sampled at that code's eye
centre, sums it over a PRBS7 PAM4 stream (509 symbols) and takes the median of the
samples of each outer level. The best code is the lane's (the highest calculated eye at its own
centre). The table is from runs of the tree that brought the CTLE of overlap boost capacitors
and its band filter (the record "detector_cases, attempt 4", runs ctle_budget_f_<corner>),
signoff sim, one corner at a time, cwire 0.15 fF, 509 symbols, 2026-12-19; CPU 92 s (tt), 91 s
(ss), 91 s (ff).

| corner | code | calculated eye (mV) | outer median hi / lo (mV) | farther median + 3 sigma (mV) | reach (mV) | margin (mV) |
|---|---|---|---|---|---|---|
| tt | 2 | 19.8 | 62.3 / -62.5 | 88.0 | 127 | 39.0 |
| tt | 3 | 35.8 | 68.4 / -68.6 | 94.1 | 127 | 32.9 |
| tt | 4 (best) | 37.4 | 74.7 / -75.2 | 100.7 | 127 | 26.3 |
| tt | 5 | 30.7 | 80.8 / -80.5 | 106.3 | 127 | 20.7 |
| tt | 6 | 24.0 | 86.5 / -85.8 | 112.0 | 127 | 15.0 |
| ss | 2 | 21.2 | 66.5 / -66.9 | 92.4 | 127 | 34.6 |
| ss | 3 | 37.2 | 72.7 / -72.8 | 98.3 | 127 | 28.7 |
| ss | 4 (best) | 43.9 | 78.9 / -78.9 | 104.4 | 127 | 22.6 |
| ss | 5 | 38.0 | 84.6 / -84.5 | 110.1 | 127 | 16.9 |
| ss | 6 | 31.6 | 90.1 / -89.8 | 115.6 | 127 | 11.4 |
| ff | 2 | 15.4 | 55.1 / -55.3 | 80.8 | 127 | 46.2 |
| ff | 3 | 28.9 | 60.4 / -60.5 | 86.0 | 127 | 41.0 |
| ff | 4 (best) | 31.8 | 65.8 / -66.2 | 91.7 | 127 | 35.3 |
| ff | 5 | 25.7 | 71.1 / -71.0 | 96.6 | 127 | 30.4 |
| ff | 6 | 19.8 | 76.1 / -75.8 | 101.6 | 127 | 25.4 |

The smallest margin is 11.4 mV (ss, code 6, two above the best). The lane's design calculation
puts the best code at 4 at every corner (the model's best codes are 3 / 3 / 4). The calculated
eye at the best code is 43.9 mV at ss, 37.4 mV at tt and 31.8 mV at ff (peak distortion, the
worst case of any pattern; the lane's transistor eyes with PRBS7 are larger). The CTLE's peaking
at 5 GHz at code 7 is 8.59 / 8.08 / 8.46 dB at tt / ss / ff (bench `ctle`), so the outer level
at the best code moves from 79 mV (ss) to 66 mV (ff). The sampling instant of a code is its own
calculated eye centre; a clock placed elsewhere in the eye moves the medians by a few mV.

The whole transistor lane with this CTLE (bench lane through signoff sim, one corner a run,
170 symbols, 137 compared, the codes that the logic trains on the model of the same corner;
runs lane_f_<corner> of the record "detector_cases, attempt 4"): tt boost code 3, thresholds
86 / 64 / 41, 0 symbol errors, smallest eye 41.6 mV and 0.754 UI, 0.0602 pJ/bit; ss boost 3,
thresholds 89 / 64 / 37, 0 errors, 42.6 mV and 0.731 UI, 0.0526 pJ/bit; ff boost 5, thresholds
86 / 64 / 41, 0 errors, 37.6 mV and 0.759 UI, 0.0715 pJ/bit; lane_cpu_s 1255 / 1252 / 1304.
