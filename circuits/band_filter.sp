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
* low band: series Rlp from each input to lpp / lpn, and across lpp / lpn a differential
* capacitor Cld (the overlap capacitance of two nmos_rvt, one each way round, at Vgs = 0).
*   high band: H = g_hp s tau_h / (1 + s tau_h), tau_h = Rhp (Cser + Cdh + Cpar), g_hp = Cser / (Cser + Cdh + Cpar)
*   low band:  H = g_lp / (1 + s tau_l),         tau_l = Rlp (2 Cld + Cpar),       g_lp = 1
*   (Cpar: the rectifier's input and the wire, about 0.28 fF a side.)
* Why device capacitances: a band of R x C alone moves with res_scale x cap_scale (0.76 / 1.38 at
* ss / ff), while the channel and the symbol spectrum stay put (docs/failures/
* detector-bands-move-with-rc-spread.md, docs/attempts/detector_cases/1.md, 2.md). The kit's
* device capacitances follow its process corner, not cap_scale: the overlap capacitance is 0.936 /
* 1.064 of tt at ss / ff. The CTLE's boost capacitors are overlap capacitances too, so the CTLE
* output's spectrum at each corner's best code hardly moves and the bands should not either: the
* high band's corner moves by 0.86 / 1.19 of tt (Rhp x (Cser + Cdh + Cpar)), and the
* weight g_hp (the overlap Cser against the scaled Cdh) falls as cap_scale rises (0.599 / 0.557
* / 0.643 at tt / ss / ff), which lifts the balance at ss and lowers it at ff; the low band, all
* overlap capacitance, moves by 0.93 / 1.11 (the record "detector_cases, attempt 4"). The locked
* corners pair the slow devices with +15 % passives; a part whose oxide and passive spreads fell
* the other way round would move the balance the other way.
* No device capacitance here has a DC voltage across it: each nmos_rvt sits at Vgs = Vds = 0. A
* MOS capacitor to vss (gate in inversion, or overlap with the gate at vss) leaks gate current
* through Rlp or Rhp and shifts one band's DC level against the other's: 50 / 33 / 81 uV between
* the rectifier outputs at tt / ss / ff (operating point) for a build with such capacitors, 0.3 /
* 0.17 / 0.49 mV at the integrator toward "less boost", enough to turn a case (the same record). This
* filter's DC difference between the rectifier outputs is under 0.01 uV.
*
* Pins
* | pin | dir | domain | level / swing                                                             |
* |-----|-----|--------|---------------------------------------------------------------------------|
* | inp | in  | analog | CTLE outp: CM vdd - 0.152 V x res_scale (0.548 / 0.492 / 0.605 V tt/ss/ff),  |
* |     |     |        | up to +-200 mV diff                                                        |
* | inn | in  | analog | CTLE outn, as inp                                                          |
* | hpp | out | analog | high band, DC at the input CM (through Rhp from cm), about 9..21 mV rms diff  |
* | hpn | out | analog | as hpp                                                                     |
* | lpp | out | analog | low band, DC equal to inp's (no DC current flows), about 12..17 mV rms diff   |
* | lpn | out | analog | as lpp                                                                     |
* | vss | sup |        | 0 V                                                                        |
*
* Bias: none; no DC current flows but through Rcm when the two inputs differ at DC.
* Expected node voltages (tt / ss / ff): cm, hpp, hpn, lpp, lpn at the CTLE output CM,
* 0.548 / 0.492 / 0.605 V (the rectifiers draw no gate current); Vgs and Vds of every MOS
* capacitor 0 V.
*
* Block bench (det_blocks: 490 ohm sources, rectifiers as load): high band 4.41 / 3.80 / 5.22 GHz,
* gain 0.599 / 0.557 / 0.643; low band 300 / 278 / 332 MHz, gain 1.000 at tt / ss / ff.
* Detector bench (integrator at the first / last decision; best codes 3 / 3 / 4 by the model):
* best - 2 +0.74 / +0.87 mV (tt), +0.57 / +0.63 mV (ss), +0.59 / +0.80 mV (ff); best + 2
* -0.62 / -0.49 mV (tt), -0.27 / -0.22 mV (ss), -0.68 / -0.44 mV (ff); every sign right.
*
* Choice of the bands and weights (notar/det_bands.py; docs/interfaces.md, "Boost detector"):
* the CTLE output of PRBS7 PAM4 through the channel, per boost code, from the ac of driver,
* channel and lane, gives each band's mean square through first-order filters, and the ratio
* R = <hp^2> / <lp^2> rises by 10 to 30 % a code. Kept from the first cut: 4.39 GHz and 300 MHz at
* tt. With the CTLE on overlap capacitors the ratio at fixed bands hardly moves over the corners
* at the model's best codes; each element's corner factor in the band calculation on the three
* corners' ac then chose which capacitors are overlap devices and the weight: g_hp 0.60 at tt
* puts the line calculation's balance at codes 3.43 / 3.27 / 4.46 (best 3 / 3 / 4) with 21 % or
* more of ratio margin at every case, and the model's training ends on codes 3 / 3 / 5. The
* transistors now agree with the detector's time-domain model (notar/det_bands.py
* predict_decision) within +0.14 mV (ss) and -0.11 mV (ff) at the integrator; the earlier
* filters, whose low band had its capacitors to vss, read -0.2 / 0 / -0.4 mV at tt / ss / ff
* toward "less boost" against it (the cause of that is not isolated).
* The detector's offset budget is that balance, a few tenths of a mV at the integrator, as
* docs/interfaces.md states.
*
* Load on the CTLE outputs (a side): DC 50 kohm to cm; at 5 GHz the high band (Rhp + 1/(s Cser),
* about 18 kohm), the low band (Rlp, 40 kohm) and Rcm (50 kohm) in parallel, about 10 kohm, i.e.
* 5 % of the CTLE's 480 ohm output (0.4 dB less gain at 5 GHz); 2.2 fF of Cser at low frequency,
* 0.15 fF of wire.
.subckt band_filter inp inn hpp hpn lpp lpn vss
* Common-mode tap: 50 kohm a side (100 kohm across the CTLE outputs, 0.1 dB of DC gain) gives the
* high band its DC level at the CTLE common mode, the level the low band also carries.
Rcmp inp cm {50k*res_scale}
Rcmn inn cm {50k*res_scale}
* High band: Rhp 10 kohm and 3.63 fF in all (4.41 GHz at tt). The series capacitor is the overlap
* and fringe capacitance of an nmos_rvt with its source and drain tied (96 fins, 22.56 aF a fin:
* 2.17 fF at tt; 0.936 / 1.064 of that at ss / ff, from the fin geometry of the kit's corner, not
* cap_scale). Both of its ends sit at the CTLE common mode, so it stays at Vgs = 0 V, far below
* its threshold: no channel forms, no gate current flows, the capacitance moves by under 0.3 %
* over +-0.1 V (ss) and adds none to vss. Against it, Cdh (scaled, 1.17 fF) plus the rectifier's
* gate and wire (0.28 fF) set the pass gain g_hp = 0.599 at tt, 0.557 at ss, 0.643 at ff: the
* weight falls as cap_scale rises. The weight 0.60 puts the band calculation's balance at codes
* 3.4 / 3.3 / 4.4 against the model's best codes 3 / 3 / 4 at tt / ss / ff.
Nhpp hpp inp hpp vss nmos_rvt l=20n nfin=96
Nhpn hpn inn hpn vss nmos_rvt l=20n nfin=96
Rhpp hpp cm {10k*res_scale}
Rhpn hpn cm {10k*res_scale}
Cdhp hpp vss {1.17f*cap_scale}
Cdhn hpn vss {1.17f*cap_scale}
* Low band: 40 kohm and 13.3 fF a side in all (twice the differential 6.50 fF, with 0.28 fF of
* gate and wire: 300 MHz at tt), well below the 1.1 GHz zero of the highest boost code, so the low
* band hardly moves with the code; 40 kohm keeps the branch off the CTLE's output. The capacitor
* lies across lpp / lpn: two nmos_rvt of 144 fins, one with its gate on lpn and its source and
* drain on lpp, the other the mirror image (the same capacitance seen from either side), each at
* Vgs = Vds = 0 V: the overlap capacitance, 0.936 / 1.064 of tt at ss / ff, with no DC voltage
* across it and so no gate current (a capacitor to vss would have the common mode across it).
* The common mode of lpp / lpn is left unfiltered: the rectifier squares the difference.
Rlpp inp lpp {40k*res_scale}
Rlpn inn lpn {40k*res_scale}
Nlop lpp lpn lpp vss nmos_rvt l=20n nfin=144
Nlon lpn lpp lpn vss nmos_rvt l=20n nfin=144
* Wire loads
Cw_cm cm vss {cwire}
Cw_hpp hpp vss {cwire}
Cw_hpn hpn vss {cwire}
Cw_lpp lpp vss {cwire}
Cw_lpn lpn vss {cwire}
.ends band_filter
