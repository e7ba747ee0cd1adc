# Detector: RC band corners move with the passive spread by more than two boost codes

Symptom: with the first weight (g_hp = 0.58) the balance falls between boost codes 3 and 4 at tt
and both cases of the detector bench decide right there. At ff the block bench puts the high band at 5.97 GHz and the
low band at 413 MHz (tt: 4.39 GHz, 300 MHz), the band ratio at ff's best code (5) is 1.43 against
the 2.97 that the weight balances, and the weighted balance is positive at every code: the
detector asks for more boost at every code, so best + 2 is judged wrong. At ss the bands fall to
3.36 GHz and 227 MHz and the ratio rises at every code: the bench read "less boost" at ss's
best - 2 (code 2, best 4 by the model).
Cause: each band's corner is 1/(2 pi R C); the locked corners move res_scale and cap_scale
together (1.15 x 1.15 at ss, 0.85 x 0.85 at ff), so both corners move by a factor 0.76 or 1.38.
The CTLE's own zero moves the same way and the best code follows it, but the channel and the
symbol spectrum do not move: the band ratio at each corner's best code changes by a factor of
about 2 from ss to ff, while two codes change it by 1.4 to 1.9. A search over first-order bands
(high band 1 to 20 GHz, low band 30 MHz to 3 GHz; notar/det_bands.py on the three corners' ac,
best codes 4 / 3 / 5) found no pair with one weight that holds the sign at best +-2 at all
three corners: the best pair misses by 7 % in the ratio.
Fix, in part: with the model's best codes (5 / 4 / 7 at tt / ss / ff) the weight was moved from
g_hp = 0.58 to 0.53, the middle of the weights that keep the sign at tt's best + 2 and ss's
best - 2 (from the rectifier differences of the first runs). The detector bench then reads
every case right at tt and ss (and ff's one case), but ss's best - 2 holds with 0.2 mV at the
integrator and 0.22 mV at the rectifiers: the spread still eats most of the margin.
On main's CTLE (less gain, 2a8c72a) the same weight left 0.02 mV at the integrator at ss's
best - 2 and 0.15 mV at tt's best + 2 (2.3 % and 2.8 % in the band ratio).
Fix (docs/attempts/detector_cases/3.md): bands whose capacitors are partly the kit's device
capacitances, which follow its process corner and not cap_scale. The high band's series
capacitor is an nmos_rvt's overlap capacitance at Vgs = 0 (0.936 / 1.064 of tt at ss / ff), so
the weight falls as cap_scale rises (g_hp 0.548 / 0.504 / 0.594); 25 % of the low band's
capacitor is an nmos_slvt's gate in inversion (0.817 / 1.258), so its corner moves by 0.82 /
1.23 instead of 0.76 / 1.38. A first build centred on the line calculation (65 %, g_hp 0.59)
read ff's best - 2 wrong: the transistors sit toward "less boost" from the detector's
time-domain model by 0.21 / 0.02 / 0.46 mV at the integrator (tt / ss / ff), a cause not found;
the final shares are chosen with those offsets. It rests on the locked corners' pairing of
slow devices with +15 % passives.
