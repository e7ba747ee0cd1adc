# detector_cases, attempt 1: first-order RC bands, weight 0.58

Rows: detector_cases (detector.cases, at least 2 a corner) and, on the same runs,
detector_sign (detector.sign_errors, at most 0). Bench `detector`
(`python3 -m notar.bench --mode detector`, docs/interfaces.md, "Boost detector").

## Tree
Branch h/detector at a2622c1 (circuits/band_filter.sp as in that commit), with the CTLE before
the gain rework: the rework (e93c3a2, "CTLE: differential load shunt, low-frequency shelf and
resistive boost switches") was not in that tree. Runs: /work/wt/detector/build/sim/
detector_{tt,ss,ff}_g058 and, for the design stand-in of the best code at ff,
/work/wt/detector/build/sim/detector_ff_standin.

## What was tried
Band filter of first-order RC sections, every R `{R*res_scale}` and every C `{C*cap_scale}`:
- high band: Chp 2.1 fF in series from each CTLE output, Rhp 10 kohm to the common-mode tap,
  Cdh 1.25 fF to vss: corner 4.39 GHz at tt, pass gain (the weight) g_hp = Chp / (Chp + Cdh +
  the rectifier's gate and wire) = 0.579;
- low band: Rlp 40 kohm in series, Clp 13 fF to vss: 300 MHz, gain 1.
The weight put the balance g_lp^2 <lp^2> = g_hp^2 <hp^2> at the geometric mean of the band ratio
R = <hp^2> / <lp^2> at each corner's best code by the lane's design calculation (tt code 4, ss
code 3: R = 3.10 and 2.84, notar/det_bands.py balance_weight).

## Figures (the run folders above; int = integrator output difference at the last decision,
## rect = mean rectifier difference over the window)

| corner | best (model) | balance_code | case | code | int mV | rect mV | det_q | right |
|---|---|---|---|---|---|---|---|---|
| tt | 5 | 3.95 | lo | 3 | +1.99 | +0.52 | 1, 1 | yes |
| tt |   |      | hi | 7 | -4.59 | -0.91 | 0, 0 | yes |
| ss | 4 | 1.17 | lo | 2 | -0.81 | -0.06 | 0, 0 | **no** |
| ss |   |      | hi | 6 | -7.59 | -1.93 | 0, 0 | yes |
| ff | 7 | none (-1) | lo | 5 | +7.40 | +1.34 | 1, 1 | yes |

sign_errors 0 / 1 / 0, cases 2 / 2 / 1 at tt / ss / ff; detector_cpu_s 725 / 865 / 569.
Block bench: high band 4.39 / 3.36 / 5.97 GHz, g_hp 0.579 / 0.586 / 0.570; low band 300 / 227 /
413 MHz. With the design calculation's best code at ff (5, detector_ff_standin) best + 2
(code 7) read "more boost" (+6.02 mV): the balance lies above code 7 at ff.

## Why it failed
Each band corner is R x C, and the locked corners move res_scale and cap_scale together, so
both corners move by 1 / (1.15 x 1.15) = 0.76 at ss and 1 / (0.85 x 0.85) = 1.38 at ff. The
CTLE's zero moves the same way and the best code follows it, but the channel and the symbol
spectrum stay where they are: at ss the bands slide down the spectrum and R rises at every code
(balance 1.17, two codes below ss's best), at ff they slide up and R falls at every code (no
balance within 0..7). detector_sign missed at ss (best - 2 read "less boost"); detector_cases
missed at ff, where the model's best code is 7 and best + 2 is no code
(docs/failures/detector-bands-move-with-rc-spread.md).
