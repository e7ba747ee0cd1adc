* band_filter -- the two bands of NOTAR's band-energy detector: RC high-pass and low-pass taps of
* the CTLE output
*
* What it is: the first stage of the boost detector. It splits the CTLE output (the slicer inputs)
* into a high band (above about 4 GHz, where the boost acts) and a low band (below about 0.3 GHz,
* which the boost leaves alone), each differential, for one rectifier each. Passive, no supply.
* Topology: a common-mode tap cm (Rcm from each input; the differential signal cancels there);
* high band: series Chp from each input to hpp / hpn, Rhp from each to cm, and Cdh from each to vss
* (with the rectifier's gate and the wire it sets the pass gain as a capacitive divider);
* low band: series Rlp from each input to lpp / lpn and Clp from each to vss.
*   high band: H = g_hp s tau_h / (1 + s tau_h), tau_h = Rhp (Chp + Cdh + Cpar), g_hp = Chp / (Chp + Cdh + Cpar)
*   low band:  H = g_lp / (1 + s tau_l),        tau_l = Rlp (Clp + Cpar),       g_lp = 1
*   (Cpar: the rectifier's input and the wire, about 0.45 fF a side.)
*
* Pins
* | pin | dir | domain | level / swing                                                             |
* |-----|-----|--------|---------------------------------------------------------------------------|
* | inp | in  | analog | CTLE outp: CM vdd - 0.152 V x res_scale (0.548 / 0.492 / 0.605 V tt/ss/ff),  |
* |     |     |        | up to +-200 mV diff                                                        |
* | inn | in  | analog | CTLE outn, as inp                                                          |
* | hpp | out | analog | high band, DC at the input CM (through Rhp from cm), about 35..75 mV rms diff |
* | hpn | out | analog | as hpp                                                                     |
* | lpp | out | analog | low band, DC equal to inp's (no DC current flows), about 30..35 mV rms diff   |
* | lpn | out | analog | as lpp                                                                     |
* | vss | sup |        | 0 V                                                                        |
*
* Bias: none; no DC current flows but through Rcm when the two inputs differ at DC.
* Expected node voltages (tt / ss / ff): cm, hpp, hpn, lpp, lpn at the CTLE output CM,
* 0.548 / 0.492 / 0.605 V (the rectifiers draw no gate current).
*
* Block bench (490 ohm sources, rectifiers as load): high band 4.39 / 3.36 / 5.97 GHz, gain
* 0.529 / 0.536 / 0.521; low band 300 / 227 / 413 MHz, gain 1.000 at tt / ss / ff. Both corners
* move with res_scale x cap_scale (1.32 at ss, 0.72 at ff) together: their ratio and the gains
* hold, but the bands move against the channel's spectrum (docs/failures/
* detector-bands-move-with-rc-spread.md): the balance is at code 4.98 at tt, 1.73 at ss and
* above code 7 at ff; the detector bench reads every case right at every corner, ss's
* best - 2 with 0.2 mV to spare at the integrator.
*
* Choice of the bands and weights (scripts: notar/det_bands.py; docs/interfaces.md, "Boost
* detector"): the CTLE output of PRBS7 PAM4 through the channel, per boost code, from the ac of
* driver, channel and lane, gives each band's mean square through first-order filters. With the
* high band at 4.39 GHz and the low band at 0.30 GHz the ratio R = <hp^2> / <lp^2> (PRBS7 PAM4)
* rises by 18 to 29 % a code over codes 2..6 (tt), and R at the code of the largest calculated
* eye is 3.10 at tt (code 4) and 2.84 at ss (code 3); the first cut put the balance
* g_hp^2 R = g_lp^2 at their geometric mean (g_hp = 0.58, g_lp = 1). The model's eyes then gave
* best codes 5 / 4 / 7 at tt / ss / ff, and with g_hp = 0.58 ss's best - 2 read "less boost"
* (the bands move with the passive spread: docs/failures/detector-bands-move-with-rc-spread.md).
* No weight centres every corner; g_hp = 0.53 is the middle, in the ratio, of the weights that
* keep both signs at the cases that the bench judged (tt best + 2 needs g_hp above about 0.49,
* ss best - 2 below about 0.57, from the rectifier differences of those runs), and it also
* re-centres the balance on tt's best code (1 / sqrt(3.57) = 0.53). The detector's offset budget
* (rectifiers, integrator, comparator over the integrator's gain) is the balance left at best +-2,
* a few tenths of a mV at the rectifier outputs, as docs/interfaces.md states.
*
* Load on the CTLE outputs (a side): DC 50 kohm to cm; at 5 GHz the high band (Rhp + 1/(s Chp),
* about 19 kohm), the low band (Rlp, 40 kohm) and Rcm (50 kohm) in parallel, about 11 kohm, i.e.
* 4 % of the CTLE's 480 ohm output (0.4 dB less gain at 5 GHz); 1.9 fF of Chp at low frequency,
* 0.15 fF of wire.
.subckt band_filter inp inn hpp hpn lpp lpn vss
* Common-mode tap: 50 kohm a side (100 kohm across the CTLE outputs, 0.1 dB of DC gain) gives the
* high band its DC level at the CTLE common mode, the level the low band also carries.
Rcmp inp cm {50k*res_scale}
Rcmn inn cm {50k*res_scale}
* High band: Rhp 10 kohm and 3.63 fF in all (4.39 GHz at tt). The series capacitor is the overlap
* and fringe capacitance of an nmos_rvt with its source and drain tied (95 fins, 22.56 aF a fin:
* 2.14 fF at tt; 0.936 / 1.064 of that at ss / ff, from the fin geometry of the kit's corner, not
* cap_scale). Both of its ends sit at the CTLE common mode, so it stays at Vgs = 0 V, far below
* its threshold: no channel forms and the capacitance moves by under 0.3 % over +-0.1 V (ss) and
* adds none to vss. Against it, Cdh (scaled) plus the rectifier's gate and wire (0.28 fF) set the
* pass gain g_hp = 0.59 at tt, 0.55 at ss, 0.64 at ff: the weight falls as cap_scale rises.
Nhpp hpp inp hpp vss nmos_rvt l=20n nfin=95
Nhpn hpn inn hpn vss nmos_rvt l=20n nfin=95
Rhpp hpp cm {10k*res_scale}
Rhpn hpn cm {10k*res_scale}
Cdhp hpp vss {1.20f*cap_scale}
Cdhn hpn vss {1.20f*cap_scale}
* Low band: 40 kohm and 13.26 fF in all (with 0.28 fF of gate and wire: 300 MHz at tt), well below
* the 1.3 GHz zero of the highest boost code, so the low band hardly moves with the code; 40 kohm
* keeps the branch off the CTLE's output. 65 % of the capacitance is the gate of an nmos_slvt in
* inversion (130 fins at Vgs = the CTLE common mode, 0.49..0.61 V: 65.1 aF a fin at tt, 0.817 /
* 1.258 of that at ss / ff from the kit's oxide, against cap_scale's 1.15 / 0.85; 3.5 % per
* 100 mV of Vgs), 35 % a scaled capacitor: the low band's corner then moves by 1.08 / 0.94 at
* ss / ff against the RC corner's 0.76 / 1.38.
Rlpp inp lpp {40k*res_scale}
Rlpn inn lpn {40k*res_scale}
Nlpp vss lpp vss vss nmos_slvt l=20n nfin=130
Nlpn vss lpn vss vss nmos_slvt l=20n nfin=130
Clpp lpp vss {4.53f*cap_scale}
Clpn lpn vss {4.53f*cap_scale}
* Wire loads
Cw_cm cm vss {cwire}
Cw_hpp hpp vss {cwire}
Cw_hpn hpn vss {cwire}
Cw_lpp lpp vss {cwire}
Cw_lpn lpn vss {cwire}
.ends band_filter
