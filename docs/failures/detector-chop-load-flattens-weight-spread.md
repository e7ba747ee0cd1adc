# Detector: det_chop's load on the bands flattened the high band's weight over the corners

Symptom: with det_chop between band_filter and the rectifiers (16 transmission gates of one
nmos_slvt and one pmos_slvt fin), det_blocks' high band fell to g_hp 0.540 and 3.97 GHz at tt
(-9.8 %), and taking the added load out of Cdh alone (Cdh 1.17 -> 0.8 fF, 96-fin Cser) put tt
back within 0.8 % but left ss at +1.4 / +1.5 % and ff at -3.0 / -2.9 % (gain / corner) against
today's 0.599 / 0.557 / 0.643 and 4.41 / 3.80 / 5.22 GHz; the low band moved to 292 MHz (-2.8 %).
Cause: the weight's spread over the corners comes from the scaled Cdh against the overlap Cser
(device capacitance, 0.936 / 1.064 at ss / ff). det_chop's load (gate terminals, the inversion
charge of the closed PMOS, a second wire) is device and wire capacitance: it follows the process
corner (more at ff), not cap_scale, so replacing part of Cdh with it shrinks the scaled share and
flattens the spread. With one knob (Cdh) the three corners can't all be met.
Fix: PMOS-only gates in det_chop (at the band CM 0.49..0.61 V the PMOS carries the gate; the NMOS
doubled the load for little conduction), then a larger Cser (96 -> 141 fins), Cdh 1.545 fF and
Rhp 6.81 kohm, so that the scaled share of the total is kept; the low band's Cld 144 -> 141 fins.
det_blocks (det_chop and the rectifiers as load, signoff sim ... det_blocks --corner tt / ss / ff):
g_hp 0.5999 / 0.5620 / 0.6377, corner 4.408 / 3.836 / 5.182 GHz (within +0.9 / -0.8 % of today's),
low band 299.5 / 277.8 / 331.4 MHz. The spread saturates there: 152 fins gave the same ratios.
The high band's branch loads the CTLE more at 5 GHz (12 kohm against 18 kohm before).
A slip on the way: the tuning script replaced the Cser fin count 96 -> 144 and then every
"nfin=144" (the low band's) with 141, so the tuned set had 141-fin Cser; the first commit wrote
144 and det_blocks read 4.353 GHz / 0.605 at tt, which is how it showed. band_filter now says 141.
