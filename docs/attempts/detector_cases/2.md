# detector_cases, attempt 2: first-order RC bands, weight 0.53

Rows: detector_cases (detector.cases, at least 2 a corner) and detector_sign
(detector.sign_errors, at most 0), bench `detector`.

## What was tried
1. A search over pairs of first-order RC bands (high band 1 to 20 GHz, low band 30 MHz to
   3 GHz; notar/det_bands.py on the three corners' ac, the best codes of the lane's design
   calculation 4 / 3 / 5) for one weight that holds the sign at best +-2 at all three corners:
   none does; the best pair misses by 7 % in the band ratio.
2. The bands of attempt 1 kept (4.39 GHz and 300 MHz at tt) and the weight moved to the model's
   best codes (5 / 4 / 7 at tt / ss / ff): g_hp = 0.53 (Chp 1.92 fF, Cdh 1.43 fF), the middle, in
   the ratio, of the weights that keep both signs that attempt 1 judged (tt's best + 2 needs
   g_hp above about 0.49, ss's best - 2 below about 0.57, from the rectifier differences of those
   runs); it also puts tt's balance on its best code (1 / sqrt(3.57) = 0.53). Block bench: high
   band 4.39 / 3.36 / 5.97 GHz, g_hp 0.529 / 0.536 / 0.521; low band 300 / 227 / 413 MHz.

## Trees and runs
- (a) branch h/detector at a1b8077, the CTLE before the gain rework: /work/wt/detector/build/sim/
  detector_{tt,ss,ff}.
- (b) main at 2a8c72a (the reworked CTLE with less gain, this band filter unchanged):
  /work/main/build/sim/detector_ss, /work/main/build/sim/detector_ff, and at tt
  build/sim/detector_tt_base of branch h/detector2 before its first change (the same tree).

## Figures (int = integrator output difference at the last decision; rect = mean rectifier
## difference over the window)

| tree | corner | best (model) | balance_code | case | code | int mV | rect mV | right |
|---|---|---|---|---|---|---|---|---|
| a | tt | 5 | 4.98 | lo | 3 | +3.27 | +0.79 | yes |
| a | tt |   |      | hi | 7 | -2.11 | -0.38 | yes |
| a | ss | 4 | 1.73 | lo | 2 | +0.20 | +0.22 | yes |
| a | ss |   |      | hi | 6 | -5.45 | -1.34 | yes |
| a | ff | 7 | none | lo | 5 | +8.48 | +1.55 | yes |
| b | tt | 5 | 6.72 | lo | 3 | +0.63 | +0.15 | yes |
| b | tt |   |      | hi | 7 | -0.15 | -0.02 | yes |
| b | ss | 4 | 2.12 | lo | 2 | +0.02 | +0.04 | yes |
| b | ss |   |      | hi | 6 | -0.77 | -0.18 | yes |
| b | ff | 7 | none | lo | 5 | +1.61 | +0.29 | yes |

sign_errors 0 at every corner on both trees; cases 2 / 2 / 1 at tt / ss / ff. detector_cpu_s
(a) 619 / 724 / 459, (b) 508 / 542 / 396. The band calculation on tree b's runs
(`python3 -m notar.det_bands <the three run folders> --best 5 4 7`, each run's own bands) keeps
the signs by 63 % and 2.8 % in the band ratio at tt's best - 2 and + 2, 2.3 % and 73 % at ss's,
188 % at ff's best - 2: least margin 2.3 % (ss, best - 2).

## Why it failed
detector_cases: at ff the model's best code is 7 (eyes 36.65 mV at code 6, 37.07 mV at code 7),
so best + 2 is no code and one case is judged, whatever the detector does.
The weight does not mend the bands' movement (attempt 1): it only trades ss's best - 2 against
tt's best + 2. On the earlier CTLE ss's best - 2 held by 0.20 mV at the integrator; on main's
CTLE, whose output is smaller, the detector's signals shrink about fourfold and the same weight
leaves 0.02 mV at ss's best - 2 and 0.15 mV at tt's best + 2: a sign held by chance, with the
balance at code 2.12 at ss (best 4), 6.72 at tt (best 5) and above 7 at ff.
