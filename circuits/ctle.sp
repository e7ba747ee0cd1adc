* ctle -- continuous-time linear equaliser of NOTAR: one source-degenerated NMOS stage, 3-bit boost
*
* What it is: the only gain stage between the termination and the three slicers. It flattens the
* channel's loss at 5 GHz (7 dB) with a zero set by the degeneration capacitor, chosen by the boost
* code b2 b1 b0 (b0 least significant), shifts the input common mode (vtt, about 0.45 V) up to
* vdd - 0.15 V for the slicers' NMOS input pairs, and sets the outer PAM4 level at the slicer
* inputs so that the threshold DAC (+-127 mV) reaches it with the slicer's offset on top.
* Topology: NMOS differential pair N1/N2 (slvt) with split tail sinks Ntp/Ntn (lvt, mirrored from
* vbn); degeneration resistor Rs between the two sources; on each source a fixed low-frequency
* shelf branch (Rx in series with Cx to vss) and three binary-weighted capacitors (1, 2, 4 x Cu,
* the overlap capacitance of nmos_rvt devices) to vss through NMOS switches driven by the code
* bits; resistor loads RL to vdd and a shunt
* resistor Rsh across the outputs. No current flows in Rs, Rx, Rsh or the capacitors at DC.
* Half circuit: H(s) = gm RL' / (1 + gm Zs), RL' = RL || Rsh/2, Zs = Rs/2 || (Rx + 1/(s Cx))
* || (Ron + 1/(s Cs)), Cs the switched capacitance and Ron its switches' resistance; DC gain
* gm RL' / (1 + gm Rs/2).
*
* Pins
* | pin  | dir | domain | level / swing                                                           |
* |------|-----|--------|-------------------------------------------------------------------------|
* | inp  | in  | analog | pad / termination, CM vtt (0.45 V), +-250 mV diff at most                  |
* | inn  | in  | analog | as inp                                                                  |
* | outp | out | analog | to the slicers' inp; CM vdd - 0.152 V x res_scale (0.548 V tt, 0.492 V ss, |
* |      |     |        | 0.605 V ff); in phase with inp - inn; DC gain -10.2 dB (0.31); outer PAM4  |
* |      |     |        | level about +-75 mV differential at the best boost code                   |
* | outn | out | analog | to the slicers' inn, as outp                                            |
* | b0   | in  | CMOS   | boost bit 0 (weight 1 x Cu), 0 or vdd, static                              |
* | b1   | in  | CMOS   | boost bit 1 (weight 2 x Cu)                                              |
* | b2   | in  | CMOS   | boost bit 2 (weight 4 x Cu)                                              |
* | vbn  | in  | bias   | rx_bias vbn, about 0.34 V: one nmos_lvt fin on it carries 5 uA           |
* | vdd  | sup |        | 0.700 V (0.665..0.735 V)                                                |
* | vss  | sup |        | 0 V                                                                     |
*
* Bias: two tails of 64 lvt fins, 0.31 mA each (5 uA a fin less the channel-length effect at
* Vds = 0.23 V); supply current 0.62 mA (0.43 mW at tt), the same at every code.
* Expected node voltages (tt / ss / ff): outp, outn 0.548 / 0.492 / 0.605 V; sources sp, sn
* 0.229 / 0.231 / 0.237 V (so the tails keep 0.23 V across them, in saturation); shelf nodes
* xlp, xln at the source voltage; switch drains x0p..x2n 0 V (on or off: no DC path but the
* switches).
* Figures from the CTLE ac bench (real front end, three slicers and os_short as load), peaking at
* 5 GHz over 10 MHz, tt / ss / ff: code 0 0.76 / 0.72 / 0.78 dB, code 7 8.59 / 8.07 / 8.47 dB,
* monotonic at every corner (steps 0.5 to 1.7 dB); DC gain -10.20 / -10.24 / -10.36 dB; the bench
* prints them with each run.
* Outer PAM4 level at the slicer inputs (the lane's ac calculation, bench ctle_budget) at its
* best code (4 at every corner): 79 mV ss, 75 mV tt, 66 mV ff; at most 90 mV over the codes
* within two of the best at any corner (ss, code 6), so that level plus 25.5 mV (three sigma of
* slicer offset) stays 11.4 mV or more inside the DAC's 127 mV (docs/interfaces.md, "CTLE gain
* against the DAC's reach").
* Output resistance (RL || Rsh/2 || ro, a side, measured): 229 / 263 / 195 ohm. Output node:
* 2.2 fF of its own; the bench's load adds about 2.8 fF a side (three slicers about 0.44 fF each
* with ck low, about 1.0 fF each while clocked at 10 GHz, as the slicer bench reports; os_short
* off 1.5 fF; wires); the detector's band filters add theirs.
* Input capacitance a side at 5 GHz (tt, differential drive; measured with the earlier 24 fF
* scaled boost capacitors, not measured again): 3.3 fF at code 0, 4.3 fF at code 7;
* the pad's 150 fF dominates the input node.
* Output common mode: a fixed mirrored current through RL, so it moves with res_scale (+-15 %) as the
* threshold DAC's outputs do (same law, vbn-mirrored current into resistors from vdd); it leaves the
* 0.50..0.58 V window by about 10 mV at ss and 25 mV at ff.
.subckt ctle inp inn outp outn b0 b1 b2 vbn vdd vss
* Loads: RL sets the common-mode drop (0.31 mA x 490 = 0.152 V); Rsh across the outputs carries
* no common-mode current, so it sets the differential gain without moving the common mode:
* each half sees RL || Rsh/2 = 490 || 435 = 230 ohm, which sets the outer PAM4 level at the
* slicer inputs to about 75 mV at the best code (the threshold training steps a slicer to that
* level's median; with three sigma of slicer offset on top it must lie inside the DAC's +-127 mV:
* docs/interfaces.md, "CTLE gain against the DAC's reach").
* The output node (2.2 fF of its own plus 2.8 fF of load with the slicers in reset, about 5.8 fF
* clocked) and the output resistance (229 ohm at tt) put the output pole between 120 and 140 GHz,
* far above 5 GHz, with room for the detector's band filters.
RLp vdd outp {490*res_scale}
RLn vdd outn {490*res_scale}
Rsh outp outn {870*res_scale}
* Input pair: 160 slvt fins at about 1.9 uA a fin (weak to moderate inversion): gm/Id 22 /V at
* tt, 17 /V at ss (100 C), 25 /V at ff; gm 6.8 / 5.4 / 7.8 mS a side. Vgs 0.22 V leaves 0.23 V
* for the tails from the 0.45 V input common mode. Offset sigma 15 mV/sqrt(160) x sqrt(2) = 1.7 mV
* (input), 0.5 mV at the output.
N1 outn inp sp vss nmos_slvt l=20n nfin=160
N2 outp inn sn vss nmos_slvt l=20n nfin=160
* Tails: 64 lvt fins each on vbn (the interface's 5 uA a fin): 0.31 mA a side. Split tails leave the
* DC current out of Rs, so the degeneration costs no headroom.
Ntp sp vbn vss vss nmos_lvt l=20n nfin=64
Ntn sn vbn vss vss nmos_lvt l=20n nfin=64
* Degeneration at DC: Rs/2 = 645 ohm a side, 1 + gm Rs/2 about 5.4 at tt, so the DC gain is
* gm (RL || Rsh/2) / 5.4 = 0.30 (-10.4 dB; the bench measures -10.1 dB at tt).
Rs sp sn {1.29k*res_scale}
* Low-frequency shelf: Rx in series with Cx on each source lowers the degeneration from 645 to
* 645 || 4300 = 561 ohm above about 0.3 GHz (gain zero 1/(2 pi (Rs/2 + Rx) Cx) = 0.29 GHz, pole
* 0.33 GHz at tt): about 0.9 dB of gain step that takes out the slow tail of the channel's skin
* loss (the pulse's cursors 2 to 10 UI late), which the boost zero cannot reach. Its size is
* held by code 0's peaking (at most 1 dB at ss, of which the shelf is about 0.75 dB).
Rxp sp xlp {4.3k*res_scale}
Rxn sn xln {4.3k*res_scale}
Cxp xlp vss {110f*cap_scale}
Cxn xln vss {110f*cap_scale}
* Boost capacitors: Cu = 32.4 fF a side at tt, binary weighted (32.4, 64.8, 129.6 fF: 1436, 2872,
* 5744 fins), each to vss through an NMOS switch driven by its code bit. Code 7 adds 227 fF a side
* (boost zero near 1.1 GHz at tt, switches aside). Each is the overlap and fringe capacitance of an
* nmos_rvt (22.56 aF a fin at tt) whose source and drain are tied to the CTLE source node and whose
* gate is the switch's drain: Vgs = -0.23 V (gate at 0 V, source and drain at 0.23 V), far below
* threshold, so no channel forms; over Vgs = -0.1 .. -0.35 V the capacitance moves by under 0.1 %
* and none of it goes to vss (the kit's models at each corner). Why device capacitance: with a
* scaled capacitor the boost zero 1/(Rs/2 Cs) moved with res_scale x cap_scale (1.32 at ss, 0.72
* at ff) while the channel stays put, so the model's best code moved from 4 (ss) to 7 (ff, the top
* code) and the detector's case two codes above the best did not exist at ff. The overlap
* capacitance follows the kit's oxide and fin, 0.936 / 1.064 of tt at ss / ff, against cap_scale,
* so Rs x Cs moves by 1.076 / 0.904 and the best codes crowd together. Cu is 1.35 x the earlier
* 24 fF so that the model's best codes sit in the middle of 2..5 (3 / 3 / 4 at tt / ss / ff, the
* model bench), leaving the detector's cases at best - 2 and best + 2 inside 0..7 at every corner
* (the record "detector_cases, attempt 4", docs/attempts/detector_cases/).
* Switches: 8, 16, 32 slvt fins (scaled with Cu; the same on-resistance times capacitance for every
* bit, so the weights stay binary), about 0.8 kohm for the 32.4 fF bit at ss (6.6 kohm a fin), less
* at tt and ff: the switch resistance in series with each capacitor caps the boost near 5 GHz and
* is highest at ss; the codes' steps stay 0.5 to 1.7 dB.
* Off, a switch's drain junction (about 11 aF a fin) in series leaves under 0.4 fF.
NC0p sp x0p sp vss nmos_rvt l=20n nfin=1436
NC0n sn x0n sn vss nmos_rvt l=20n nfin=1436
NC1p sp x1p sp vss nmos_rvt l=20n nfin=2872
NC1n sn x1n sn vss nmos_rvt l=20n nfin=2872
NC2p sp x2p sp vss nmos_rvt l=20n nfin=5744
NC2n sn x2n sn vss nmos_rvt l=20n nfin=5744
Ns0p x0p b0 vss vss nmos_slvt l=20n nfin=8
Ns0n x0n b0 vss vss nmos_slvt l=20n nfin=8
Ns1p x1p b1 vss vss nmos_slvt l=20n nfin=16
Ns1n x1n b1 vss vss nmos_slvt l=20n nfin=16
Ns2p x2p b2 vss vss nmos_slvt l=20n nfin=32
Ns2n x2n b2 vss vss nmos_slvt l=20n nfin=32
* Wire loads
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_xlp xlp vss {cwire}
Cw_xln xln vss {cwire}
Cw_x0p x0p vss {cwire}
Cw_x0n x0n vss {cwire}
Cw_x1p x1p vss {cwire}
Cw_x1n x1n vss {cwire}
Cw_x2p x2p vss {cwire}
Cw_x2n x2n vss {cwire}
.ends ctle
