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
  50 kohm at DC, 2.1 fF of series capacitance (bench `ctle` at ss: peaking 0.719 / 7.455 dB
  at codes 0 / 7 with this band filter, 0.718 / 7.454 dB with the RC one of main at 2a8c72a).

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
3. With unit pass gains the ratio R_k = <hp^2> / <lp^2> rises with the code, by 10 to 25 % a
   code (bands at 4.39 GHz and 0.30 GHz, tt, main's CTLE: R = 1.25 .. 3.65 over codes 0..7).
4. The balance g_lp^2 <lp^2> = g_hp^2 <hp^2> falls at R = (g_lp / g_hp)^2. Its margin at a
   case is ln(w / R) at best - 2 and ln(R / w) at best + 2 (w = (g_lp / g_hp)^2;
   det_bands.case_margins), printed as a percentage of the ratio.
5. The corner spread (docs/failures/detector-bands-move-with-rc-spread.md): bands of R x C
   move by 0.76 / 1.38 at ss / ff against a spectrum that stays put; RC bands with one weight
   left 2.3 % of margin at best (attempts 1 and 2, docs/attempts/detector_cases/). Bands
   fixed in frequency would hold R at each corner's best code within 2.62 .. 3.25 (ss .. ff),
   and the kit's device capacitances follow its process corner, not cap_scale: an nmos_rvt's
   overlap capacitance at Vgs = 0 is 0.936 / 1.064 of tt at ss / ff, an nmos_slvt's gate in
   inversion 0.817 / 1.258. The band filter takes the high band's series capacitor from the
   first (so the weight falls as cap_scale rises: g_hp 0.548 / 0.504 / 0.594 at tt / ss / ff)
   and 25 % of the low band's capacitor from the second (its corner moves by 0.82 / 1.23).
6. The transistors read every corner with an offset toward "less boost" against the
   detector's time-domain model (predict_decision): -0.21 / -0.02 / -0.46 mV at the
   integrator at tt / ss / ff (cause not found; docs/attempts/detector_cases/3.md). The line
   calculation's balance_code (whole-period mean squares) is therefore about half a code to
   two codes above where the transistors balance at tt and ff. The weight and the share were
   chosen on predict_decision plus those offsets: the transistors' balance at codes 5.5 / 4.3
   / above 7 (best 5 / 4 / 7); the bench prints the line calculation's 6.05 / 4.06 / none.
   The locked corners pair the slow devices with +15 % passives; a part whose oxide and
   passive spreads fell the other way round would move the balance the other way, and no
   row runs such a part.

Offset budget. The detector bench's integrator figures at best - 2 / best + 2 (first and
last decision) are +0.43 / +0.53 and -0.43 / -0.31 mV at tt, +0.31 / +0.32 and -0.29 / -0.27 mV
at ss, +0.48 / +0.72 mV at ff (best - 2 only), the rectifier differences +0.13 / -0.06 (tt),
+0.12 / -0.04 (ss), +0.12 mV (ff). So the detector's whole offset, referred to the
integrator's output at the decision, must stay below about 0.27 mV, or about 0.04 mV at the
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

detector_cases at ff: the model's best code at ff is 7 (eyes 36.65 mV at code 6, 37.07 mV at
code 7), so best + 2 is no code and the bench judges one case there whatever the detector
does; the row needs ff's best code at 5 or below, two codes lower, which is the CTLE's boost
range at ff (docs/attempts/detector_cases/3.md).

Bench `detector` (`python3 -m notar.bench --mode detector`): the block figures; the best code
from the model's eyes (notar/model_params.py extraction at the corner with this run's detector
figures, then build/model/notar_model eyes; best_code_source = 0; `--best design` puts the
lane's ac design calculation in its place while designing, best_code_source = 1); the band table; then a transient at best - 2 and best + 2 with
det_rst high to 1.5 ns (T_RST in notar/detector.py) and det_ck rising one PRBS7 period
(12.7 ns) later and 0.8 ns before that. sign_errors counts the cases where a decision differs
from "more boost below the best, less above". A case whose transient aborts at the 2 ps
largest step runs again at 1 ps (case_<lo|hi>_max_step_ps). CPU: 641 s at tt, about 690 s at
ss (its hi case at 1 ps), 409 s at ff (one case).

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
centre). The table is from runs of tree e14e146 (the CTLE of commit e93c3a2, its outputs loaded
by the detector's band filter), signoff sim, one corner at a time, cwire 0.15 fF, 509 symbols,
2026-12-19; CPU 90 s (tt), 76 s (ss), 88 s (ff).

| corner | code | calculated eye (mV) | outer median hi / lo (mV) | farther median + 3 sigma (mV) | reach (mV) | margin (mV) |
|---|---|---|---|---|---|---|
| tt | 3 | 23.2 | 63.6 / -63.7 | 89.2 | 127 | 37.8 |
| tt | 4 | 35.3 | 68.2 / -68.5 | 94.0 | 127 | 33.0 |
| tt | 5 (best) | 38.8 | 72.9 / -73.3 | 98.8 | 127 | 28.2 |
| tt | 6 | 34.4 | 77.5 / -77.6 | 103.1 | 127 | 23.9 |
| tt | 7 | 29.4 | 81.8 / -81.7 | 107.3 | 127 | 19.7 |
| ss | 2 | 18.7 | 65.5 / -66.1 | 91.6 | 127 | 35.4 |
| ss | 3 | 32.4 | 70.8 / -71.4 | 96.9 | 127 | 30.1 |
| ss | 4 (best) | 44.5 | 76.2 / -76.2 | 101.7 | 127 | 25.3 |
| ss | 5 | 41.8 | 81.3 / -81.1 | 106.8 | 127 | 20.2 |
| ss | 6 | 36.3 | 86.5 / -85.8 | 112.0 | 127 | 15.0 |
| ff | 4 | 19.5 | 56.6 / -56.9 | 82.4 | 127 | 44.6 |
| ff | 5 | 28.0 | 60.0 / -60.1 | 85.6 | 127 | 41.4 |
| ff | 6 (best) | 31.1 | 63.5 / -63.5 | 89.0 | 127 | 38.0 |
| ff | 7 | 30.8 | 66.6 / -67.4 | 92.9 | 127 | 34.1 |

The smallest margin is 15.0 mV (ss, code 6, two above the best); at ff the best code is 6, so only
one code above it exists. The calculated eye at the best code is 44.5 mV at ss, 38.8 mV at tt and
31.1 mV at ff (peak distortion, the worst case of any pattern; the lane's transistor eyes with
PRBS7 are larger). The CTLE's DC gain holds within 0.16 dB over the corners (-10.17, -10.20,
-10.32 dB, bench `ctle`); its peaking at 5 GHz holds within 1 dB (code 7: 7.56, 7.54, 6.63 dB), so
the outer level at the best code moves from 76 mV (ss) to 64 mV (ff). The sampling instant of a
code is its own calculated eye centre; a clock placed elsewhere in the eye moves the medians by a
few mV.

The whole transistor lane with this CTLE (notar.lane on the corner's header and netlist from
signoff sim, run straight after signoff sim's 45-minute wall-clock limit cut it off on a loaded
machine; 170 symbols, 137 compared): ss boost code 4, thresholds 89 / 64 / 38, 0 symbol errors,
smallest eye 47.1 mV and 0.745 UI, 0.0614 pJ/bit, 1790 CPU s; ff boost code 6, thresholds 85 / 64 / 42,
0 symbol errors, smallest eye 38.6 mV and 0.788 UI, 0.0793 pJ/bit, 1847 CPU s. The lane at tt was
not run with this CTLE. Those runs took their codes from the design calculation of the lane
bench of that time, on the earlier threshold DAC and demux; the lane with the codes that the
logic trains, on this tree, is in the README's results (the CI run named there).
