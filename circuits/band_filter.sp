* band_filter -- the two bands of NOTAR's band-energy detector: high-pass and low-pass taps of
* the CTLE output whose corners and weight hold against the corner spread
*
* What it is: the first stage of the boost detector. It splits the CTLE output (the slicer inputs)
* into a high band (above about 4 GHz, where the boost acts) and a low band (below about 0.3 GHz,
* which the boost leaves alone), each differential, for one rectifier each. Passive, no supply.
* Topology: a common-mode tap cm (Rcm from each input; the differential signal cancels there);
* high band: a series capacitor Cser from each input to hpp / hpn (the overlap capacitance of an
* nmos_rvt, source and drain tied, at Vgs = 0), Rhp from each to cm, and Cdh from each to vss
* (with the rectifier's gate and the wire it sets the pass gain as a capacitive divider);
* low band: series Rlp from each input to lpp / lpn, and to vss the gate of an nmos_slvt in
* inversion (Clm) beside a scaled capacitor Clp.
*   high band: H = g_hp s tau_h / (1 + s tau_h), tau_h = Rhp (Cser + Cdh + Cpar), g_hp = Cser / (Cser + Cdh + Cpar)
*   low band:  H = g_lp / (1 + s tau_l),         tau_l = Rlp (Clm + Clp + Cpar),  g_lp = 1
*   (Cpar: the rectifier's input and the wire, about 0.28 fF a side.)
* Why device capacitances: a band of R x C alone moves with res_scale x cap_scale (0.76 / 1.38 at
* ss / ff), while the channel and the symbol spectrum stay put; the balance then fell two codes
* below the best code at ss and above code 7 at ff (docs/failures/
* detector-bands-move-with-rc-spread.md, docs/attempts/detector_cases/1.md, 2.md). The kit's
* device capacitances follow its process corner, not cap_scale: the overlap capacitance 0.936 /
* 1.064 of tt at ss / ff, the gate in inversion 0.817 / 1.258 (thicker and thinner oxide). So the
* weight g_hp falls as cap_scale rises (0.548 / 0.504 / 0.594 at tt / ss / ff) and the low band's
* corner moves by 0.82 / 1.23 instead of 0.76 / 1.38 (docs/attempts/detector_cases/3.md). The
* locked corners pair the slow devices with +15 % passives; a part whose oxide and passive
* spreads fell the other way round would move the balance the other way.
*
* Pins
* | pin | dir | domain | level / swing                                                             |
* |-----|-----|--------|---------------------------------------------------------------------------|
* | inp | in  | analog | CTLE outp: CM vdd - 0.152 V x res_scale (0.548 / 0.492 / 0.605 V tt/ss/ff),  |
* |     |     |        | up to +-200 mV diff                                                        |
* | inn | in  | analog | CTLE outn, as inp                                                          |
* | hpp | out | analog | high band, DC at the input CM (through Rhp from cm), about 7..17 mV rms diff  |
* | hpn | out | analog | as hpp                                                                     |
* | lpp | out | analog | low band, DC equal to inp's (no DC current flows), about 12..16 mV rms diff   |
* | lpn | out | analog | as lpp                                                                     |
* | vss | sup |        | 0 V                                                                        |
*
* Bias: none; no DC current flows but through Rcm when the two inputs differ at DC.
* Expected node voltages (tt / ss / ff): cm, hpp, hpn, lpp, lpn at the CTLE output CM,
* 0.548 / 0.492 / 0.605 V (the rectifiers draw no gate current); Vgs of the series devices 0 V,
* of the low band's MOS capacitors the CTLE output CM.
*
* Block bench (det_blocks: 490 ohm sources, rectifiers as load): high band 4.39 / 3.75 / 5.27 GHz,
* gain 0.548 / 0.504 / 0.594; low band 300 / 245 / 370 MHz, gain 1.000 at tt / ss / ff.
* Detector bench (integrator at the decisions, best - 2 / best + 2): +0.53 / -0.31 mV at tt,
* +0.32 / -0.27 mV at ss, +0.72 mV at ff (best 7: one case); every sign right.
*
* Choice of the bands and weights (notar/det_bands.py; docs/interfaces.md, "Boost detector"):
* the CTLE output of PRBS7 PAM4 through the channel, per boost code, from the ac of driver,
* channel and lane, gives each band's mean square through first-order filters, and the ratio
* R = <hp^2> / <lp^2> rises by 10 to 25 % a code. Kept from the first cut: 4.39 GHz and 300 MHz at
* tt. The share of the low band's capacitance on the MOS gate and the weight were chosen by the
* band calculation on the three corners' ac (main's CTLE) with each element's
* corner factor. A first build (65 % and g_hp 0.592) put the line calculation's balance at codes
* 4.78 / 3.97 / 6.90 (best 5 / 4 / 7), but the transistors read every corner with an offset
* toward "less boost" against the detector's time-domain model (notar/det_bands.py
* predict_decision): -0.21 / -0.02 / -0.46 mV at the integrator at tt / ss / ff (-0.17 / 0 /
* -0.33 mV on the RC band filter; not the MOS gates' leakage, 2 uV), and ff's best - 2 read
* wrong at its first decision. The share (25 %) and the weight (0.548) are the best of that
* model plus those offsets for the least integrator figure at best +- 2: +0.38 / -0.36 (tt),
* +0.27 / -0.28 (ss), +0.41 mV (ff), balance at codes 5.5 / 4.3 / above 7 (docs/attempts/
* detector_cases/3.md). The detector's offset budget is that balance, a few tenths of a mV at
* the integrator, as docs/interfaces.md states.
*
* Load on the CTLE outputs (a side): DC 50 kohm to cm; at 5 GHz the high band (Rhp + 1/(s Cser),
* about 19 kohm), the low band (Rlp, 40 kohm) and Rcm (50 kohm) in parallel, about 10 kohm, i.e.
* 5 % of the CTLE's 480 ohm output (0.4 dB less gain at 5 GHz); 2.0 fF of Cser at low frequency,
* 0.15 fF of wire.
.subckt band_filter inp inn hpp hpn lpp lpn vss
* Common-mode tap: 50 kohm a side (100 kohm across the CTLE outputs, 0.1 dB of DC gain) gives the
* high band its DC level at the CTLE common mode, the level the low band also carries.
Rcmp inp cm {50k*res_scale}
Rcmn inn cm {50k*res_scale}
* High band: Rhp 10 kohm and 3.63 fF in all (4.39 GHz at tt). The series capacitor is the overlap
* and fringe capacitance of an nmos_rvt with its source and drain tied (88 fins, 22.56 aF a fin:
* 1.99 fF at tt; 0.936 / 1.064 of that at ss / ff, from the fin geometry of the kit's corner, not
* cap_scale). Both of its ends sit at the CTLE common mode, so it stays at Vgs = 0 V, far below
* its threshold: no channel forms and the capacitance moves by under 0.3 % over +-0.1 V (ss) and
* adds none to vss. Against it, Cdh (scaled) plus the rectifier's gate and wire (0.28 fF) set the
* pass gain g_hp = 0.548 at tt, 0.504 at ss, 0.594 at ff: the weight falls as cap_scale rises.
Nhpp hpp inp hpp vss nmos_rvt l=20n nfin=88
Nhpn hpn inn hpn vss nmos_rvt l=20n nfin=88
Rhpp hpp cm {10k*res_scale}
Rhpn hpn cm {10k*res_scale}
Cdhp hpp vss {1.36f*cap_scale}
Cdhn hpn vss {1.36f*cap_scale}
* Low band: 40 kohm and 13.26 fF in all (with 0.28 fF of gate and wire: 300 MHz at tt), well below
* the 1.3 GHz zero of the highest boost code, so the low band hardly moves with the code; 40 kohm
* keeps the branch off the CTLE's output. 25 % of the capacitance is the gate of an nmos_slvt in
* inversion (50 fins at Vgs = the CTLE common mode, 0.49..0.61 V: 65.1 aF a fin at tt, 0.817 /
* 1.258 of that at ss / ff from the kit's oxide, against cap_scale's 1.15 / 0.85; 3.5 % per
* 100 mV of Vgs), 75 % a scaled capacitor: the low band's corner then moves by 0.82 / 1.23 at
* ss / ff against the RC corner's 0.76 / 1.38.
Rlpp inp lpp {40k*res_scale}
Rlpn inn lpn {40k*res_scale}
Nlpp vss lpp vss vss nmos_slvt l=20n nfin=50
Nlpn vss lpn vss vss nmos_slvt l=20n nfin=50
Clpp lpp vss {9.73f*cap_scale}
Clpn lpn vss {9.73f*cap_scale}
* Wire loads
Cw_cm cm vss {cwire}
Cw_hpp hpp vss {cwire}
Cw_hpn hpn vss {cwire}
Cw_lpp lpp vss {cwire}
Cw_lpn lpn vss {cwire}
.ends band_filter
