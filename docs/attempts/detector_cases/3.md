# detector_cases, attempt 3: bands on device capacitances that follow the kit's corner

Rows: detector_cases (detector.cases, at least 2 a corner) and detector_sign
(detector.sign_errors, at most 0), bench `detector`. Tree: branch h/detector2 from main at
2a8c72a (the reworked CTLE with less gain), band filter as in circuits/band_filter.sp there;
no other block changed. Two builds: 3a (commit 524d5b5) and 3b, the final one (commit
13fb728). Runs of branch h/detector2 (signoff sim, one corner each): 3a build/sim/
detector_{tt,ss,ff}_3a; 3b build/sim/detector_tt, build/sim/detector_ss_2ps (ss, aborted at
its hi case), build/sim/detector_ss_hi_1ps (that case's deck at 1 ps), build/sim/detector_ff,
build/sim/det_blocks_{tt,ss,ff}, build/sim/ctle_ss.

## The cause that attempts 1 and 2 left
Band corners of R x C move by 1 / (res_scale x cap_scale) = 0.76 / 1.38 at ss / ff while the
channel and the symbol spectrum stay put; the balance then fell at codes 2.12 / 6.72 / above 7
at ss / tt / ff against the model's best codes 4 / 5 / 7, and on main's CTLE the signs at ss's
best - 2 and tt's best + 2 held by 2.3 % and 2.8 % in the band ratio (2.md). The calculation
on main's three ac files with bands fixed in frequency (4.39 GHz and 300 MHz at every corner)
gives R at each corner's best code of 2.95 (tt), 2.62 (ss), 3.25 (ff): a band that does not
move would nearly hold the balance on the best codes. With no clock on the band filter, the
only elements that do not follow R x C are the kit's devices.

## Device capacitances at the three corners
ngspice decks of one device (the kit's models at each corner's temperature, ac at 1 GHz, ten
fins, l = 20 nm, per fin):

| device, bias | tt (aF) | ss | ff | against cap_scale 1.15 / 0.85 |
|---|---|---|---|---|
| nmos_rvt, source and drain tied, Vgs = 0 (overlap and fringe) | 22.56 | 21.12 (0.936) | 24.00 (1.064) | linear within 0.3 % over +-0.1 V; none to vss |
| nmos_slvt gate in inversion at the CTLE CM (0.548 / 0.492 / 0.605 V) | 65.1 | 53.1 (0.817) | 81.8 (1.258) | 3.5 % per 100 mV of Vgs |

The SS model has the thicker oxide (eot 1.25 nm against 1.0) and the lower fin, FF the thinner
(0.75 nm) and the higher: the device capacitances move against cap_scale. A series MOS
capacitor in inversion is not possible (both ends sit at the CTLE common mode), but at Vgs = 0
the overlap capacitance is linear and adds nothing to vss.

## Choice by the line calculation
notar/det_bands.py on the ac of the three corners on main's tree (build/sim/detector_tt_base of
this branch before its change, /work/main/build/sim/detector_ss and detector_ff), each
element's corner factor as above, best codes 5 / 4 / 7, high band 4.39 GHz and low band 300 MHz
at tt, the weight g_hp at tt chosen for each row for the largest least margin:

| band filter | g_hp (tt) | balance code tt / ss / ff | margins % (tt lo, hi; ss lo, hi; ff lo) | least % |
|---|---|---|---|---|
| RC bands (attempt 2) | 0.529 | 6.75 / 2.15 / none | 64 / 2 / 3 / 72 / 189 | 2.5 |
| RC high band, low band on the MOS gate | 0.580 | 5.06 / 3.23 / none | 36 / 23 / 24 / 39 / 60 | 23.2 |
| high band's shunt and low band on the MOS gate | 0.565 | 5.50 / 2.88 / none | 43 / 17 / 17 / 48 / 90 | 16.9 |
| overlap series capacitor, RC low band | 0.570 | 5.35 / 2.97 / none | 41 / 19 / 20 / 48 / 75 | 19.0 |
| overlap series capacitor, low band 50 % on the MOS gate | 0.595 | 4.68 / 3.52 / none | 29 / 30 / 30 / 35 / 30 | 29.4 |
| overlap series capacitor, low band 65 % on the MOS gate (build 3a) | 0.592 | 4.75 / 3.97 / 6.86 | 31 / 28 / 39 / 26 / 23 | 23.4 |
| overlap series capacitor, low band all on the MOS gate | 0.593 | 4.74 / 5.18 / 5.65 | 30 / 29 / 59 / 8 / 8 | 8.3 |

(margin: ln(w / R) at best - 2, ln(R / w) at best + 2 as a percentage of the ratio,
det_bands.case_margins.) The overlap capacitor makes the weight fall as cap_scale rises
(g_hp 0.592 / 0.549 / 0.636), which lifts the balance at ss and lowers it at ff; the MOS gate
in the low band moves its corner the other way from the RC one. The 50 % share keeps the
largest least margin (29 %) but leaves the balance half a code below ss's best and above code
7 at ff; 65 % puts it within 0.25 code of each corner's best code for 6 points of margin
(build 3a; the transistors then disagreed, below). The high band on the MOS gate moves the weight the
wrong way (it rises with cap_scale).

## Build 3a: the line calculation's choice, and what the transistors said
Series overlap capacitor (95 fins), Cdh 1.20 fF, low band 65 % on the MOS gate (130 fins) and
Clp 4.53 fF. Block bench: high band 4.40 / 3.79 / 5.22 GHz, g_hp 0.592 / 0.549 / 0.636; low
band 300 / 280 / 317 MHz. Detector bench (build/sim/detector_{tt,ss,ff}_3a):

| corner | best (model) | balance_code | case | code | int mV (first / last) | rect mV | det_q | right |
|---|---|---|---|---|---|---|---|---|
| tt | 5 | 4.78 | lo | 3 | +0.19 / +0.28 | +0.077 | 1, 1 | yes |
| tt |   |      | hi | 7 | -0.85 / -0.74 | -0.146 | 0, 0 | yes |
| ss | 4 | 3.97 | lo | 2 | +0.32 / +0.34 | +0.128 | 1, 1 | yes |
| ss |   |      | hi | 6 | -0.37 / -0.35 | -0.066 | 0, 0 | yes |
| ff | 7 | 6.90 | lo | 5 | **-0.15** / +0.04 | -0.005 | 0, 1 | **no** |

sign_errors 0 / 0 / 1, cases 2 / 2 / 1; detector_cpu_s 531 / 529 / 417. The line calculation
put ff's best - 2 at +0.079 mV at the rectifiers; the transistors gave -0.005 mV. The detector's
time-domain model (notar/det_bands.py predict_decision: the bench's own symbols and window,
each run's ac and block figures) matches the transistors at ss within 0.05 mV at the
integrator, but the transistors read lower, toward "less boost", at tt by 0.21 mV and at ff by
0.46 mV (on main's RC band filter, the runs of 2.md: 0.17 and 0.33 mV; ss 0). The gates of the
new MOS capacitors leak 2 uV's worth of rectifier difference (operating point at each corner),
so that is not it; the cause is not found (candidates: the CTLE's large-signal output against
its ac, the rectifiers' higher-order terms, coldest at ff).

## Build 3b (final): chosen on the transistors' offsets
The weight and the MOS share were searched again with predict_decision plus those offsets
(tt -0.21, ss -0.02, ff -0.46 mV) for the largest least integrator figure at best +- 2: g_hp
0.548 at tt and 25 % of the low band on the MOS gate, predicted +0.38 / -0.36 mV (tt), +0.27 /
-0.28 mV (ss), +0.41 mV (ff), with the transistors' balance (the same model over all codes) at
codes 5.5 / 4.3 / above 7 against best 5 / 4 / 7. At ff the balance above code 7 asks for more
boost at every code, and the best code is the top code, so the loop ends on it.

Built (circuits/band_filter.sp): Rhp 10 kohm x res_scale to the common-mode tap, series
nmos_rvt (88 fins, source and drain at hpp, gate at the CTLE output: 1.99 fF at tt), Cdh 1.36 fF
x cap_scale; Rlp 40 kohm x res_scale, nmos_slvt gate (50 fins, 3.25 fF at tt) and Clp 9.73 fF x
cap_scale to vss. Ports, supply (none), rectifiers, integrator and comparator unchanged. The
load on the CTLE hardly moves: bench ctle at ss peaks 0.719 / 7.455 dB at codes 0 / 7 with
build 3a, 0.725 / 7.461 dB with build 3b, against 0.718 / 7.454 dB with main's band filter
(build/sim/ctle_ss_main), 8 monotonic codes.

## Figures of build 3b
Block bench det_blocks: high band 4.39 / 3.75 / 5.27 GHz, gain 0.548 / 0.504 / 0.594; low band
300 / 245 / 370 MHz, gain 1.000; det_supply_ua 29.7 / 28.5 / 30.9 at tt / ss / ff.

Detector bench (int = integrator output difference at the first / last decision, rect = mean
rectifier difference over the window):

| corner | best (model) | balance_code (line calc.) | case | code | int mV | rect mV | det_q | right |
|---|---|---|---|---|---|---|---|---|
| tt | 5 | 6.05 | lo | 3 | +0.43 / +0.53 | +0.129 | 1, 1 | yes |
| tt |   |      | hi | 7 | -0.43 / -0.31 | -0.056 | 0, 0 | yes |
| ss | 4 | 4.06 | lo | 2 | +0.31 / +0.32 | +0.122 | 1, 1 | yes |
| ss |   |      | hi | 6 | -0.29 / -0.27 | -0.044 | 0, 0 | yes (1 ps step, below) |
| ff | 7 | none (-1) | lo | 5 | +0.48 / +0.72 | +0.120 | 1, 1 | yes |

sign_errors 0 / 0 / 0 and cases 2 / 2 / 1 at tt / ss / ff (tt and ff as the bench printed
them; ss with its hi case from the bench's own deck). At ss the bench's transient at code 6
aborted at 2.15 ns ("timestep too small", node xdac_hi.db6, a static DAC bit) with the 2 ps
largest step, so the bench exited 1 after its lo case; the same deck
(build/sim/detector_ss_2ps/spec/detector/ss/det_tran_hi.sp; the copy in detector_ss_hi_1ps
names the folder's first name, build/sim/detector_ss) with a 1 ps largest step, run alone
by ngspice (build/sim/detector_ss_hi_1ps, 270 CPU s), gave the hi row above, read with the
bench's own decisions(). The bench now reruns a case at 1 ps when the 2 ps run aborts
(notar/detector.py run_case_retrying, tested); that path has not been run through signoff
sim. detector_cpu_s 641 (tt), 422 up to the abort plus 270 (ss), 409 (ff). The smallest
integrator figure of a case is 0.27 mV (ss, best + 2), against 0.02 mV for attempt 2 on the
same CTLE (ss, best - 2); the line calculation's balance_code is 6.05 / 4.06 / none, the
transistors' balance (predict_decision plus the offsets) 5.5 / 4.3 / above 7. Bench ctle at
ss with this band filter: peaking 0.725 / 7.461 dB at codes 0 / 7, 8 monotonic codes (build/
sim/ctle_ss).

## Why detector_cases is still missed at ff
The row counts the codes best - 2 and best + 2 that lie within 0..7. At ff the model's best
code is 7 (eyes 33.54 / 36.64 / 37.06 mV at codes 5 / 6 / 7 in build 3b's run; 33.59 / 36.65 /
37.07 mV on main's band filter), so best + 2 is no code and one case is judged whatever the
detector does; the detector's own load on the CTLE moves its peaking by under 0.01 dB (bench
ctle, ss). The row needs the model's best code at ff at 5 or below: two codes lower. The CTLE's
peaking at 5 GHz over DC (the ac of the model's extraction, codes 0..7) is 0.79 .. 6.56 dB at ff
against 0.77 .. 7.47 dB at tt, and the best codes sit at 6.18 dB (tt, code 5), 5.59 dB (ss,
code 4) and 6.56 dB (ff, code 7); for ff's best code to be 5 its code 5 needs about 1 to 1.3 dB
more peaking than its 5.23 dB, i.e. the CTLE's boost range re-centred at ff (circuits/ctle.sp,
another part's file). The detector measures the CTLE output's spectrum, so its balance would
move down with such a CTLE; whether it lands on ff's new best code needs the detector bench
rerun on that CTLE. Best figure: cases 2 / 2 / 1 at tt / ss / ff.

## Limits of this design
- It rests on the locked corners, which pair the slow devices (thick oxide) with +15 %
  passives and the fast ones with -15 %. A part whose oxide and passive spreads fell the other
  way round would move the balance the other way (by about the RC bands' error again); no row
  runs such a part.
- The margins are in the band ratio; in volts the detector's signals are a tenth of a mV at
  the rectifier outputs on main's CTLE, so the offset budget of docs/interfaces.md ("Boost
  detector") stands: mismatch, which no row runs, is far larger.
- The MOS capacitor of the low band moves 3.5 % per 100 mV with the CTLE's common mode; the
  corners' common modes are in the calculation and the block bench.
