* ctle -- continuous-time linear equaliser of NOTAR: one source-degenerated NMOS stage, 3-bit boost
*
* What it is: the only gain stage between the termination and the three slicers. It flattens the
* channel's loss at 5 GHz (7 dB) with a zero set by the degeneration capacitor, chosen by the boost
* code b2 b1 b0 (b0 least significant), and shifts the input common mode (vtt, about 0.45 V) up to
* vdd - 0.15 V for the slicers' NMOS input pairs.
* Topology: NMOS differential pair N1/N2 (slvt) with split tail sinks Ntp/Ntn (lvt, mirrored from
* vbn); degeneration resistor Rs between the two sources; on each source a fixed capacitor Cf to vss
* and three binary-weighted capacitors (1, 2, 4 x Cu) to vss through NMOS switches driven by the code
* bits; resistor loads RL to vdd. No current flows in Rs or the capacitors at DC.
* Half circuit: H(s) = gm RL / (1 + gm Zs), Zs = Rs/2 || 1/(s Cs), so the zero is at
* 1/(2 pi (Rs/2) Cs) and the pole at (1 + gm Rs/2) times that; DC gain gm RL / (1 + gm Rs/2).
*
* Pins
* | pin  | dir | domain | level / swing                                                           |
* |------|-----|--------|-------------------------------------------------------------------------|
* | inp  | in  | analog | pad / termination, CM vtt (0.45 V), +-250 mV diff at most                  |
* | inn  | in  | analog | as inp                                                                  |
* | outp | out | analog | to the slicers' inp; CM vdd - 0.152 V x res_scale (0.548 V tt, 0.492 V ss, |
* |      |     |        | 0.605 V ff); in phase with inp - inn; DC gain -2.8 dB (0.72)               |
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
* 0.229 / 0.231 / 0.237 V (so the tails keep 0.23 V across them, in saturation); switch drains
* x0p..x2n 0 V (on or off: no DC path but the switches).
* Figures from the CTLE ac bench (real front end, three slicers and os_short as load), peaking at
* 5 GHz over 10 MHz: code 0 0.13 / 0.28 / 0.07 dB, code 7 8.5 / 8.9 / 7.2 dB, monotonic at every
* corner; the bench prints them with each run.
* Output resistance (RL || ro, a side): 482 / 551 / 410 ohm. Output node: 2.2 fF of its own; the bench's
* load adds about 2.8 fF a side (three slicers about 0.44 fF each with ck low, about 1.0 fF each while
* clocked at 10 GHz, as the slicer bench reports; os_short off 1.5 fF; wires).
* Input capacitance a side at 5 GHz (tt): 4.0 fF at code 0, 6.9 fF at code 7 (the degeneration
* lets more of Cgs through as the boost rises); the pad's 150 fF dominates the input node.
* Output common mode: a fixed mirrored current through RL, so it moves with res_scale (+-15 %) as the
* threshold DAC's outputs do (same law, vbn-mirrored current into resistors from vdd); it leaves the
* 0.50..0.58 V window by about 10 mV at ss and 25 mV at ff.
.subckt ctle inp inn outp outn b0 b1 b2 vbn vdd vss
* Loads: RL sets the common-mode drop (0.31 mA x 490 = 0.152 V) and, with gm, the gain. The stage's
* gain-peaking product is gm RL = (gm/Id) x 0.152 V, so gm/Id must be high (about 22 /V at tt):
* see the input pair. The output node (2.2 fF of its own plus about 2.8 fF of load, 5.8 fF with the
* slicers clocked: three slicers and os_short) and the 482 ohm output resistance (RL || ro, tt) give a
* pole between 55 and 65 GHz, far above 5 GHz.
RLp vdd outp {490*res_scale}
RLn vdd outn {490*res_scale}
* Input pair: 160 slvt fins at about 1.9 uA a fin (weak to moderate inversion): gm/Id 22 /V at
* tt, 17 /V at ss (100 C), 25 /V at ff; gm 6.8 / 5.4 / 7.8 mS a side, gm RL about 3.3 at tt. Vgs 0.22 V leaves 0.23 V for the
* tails from the 0.45 V input common mode. Offset sigma 15 mV/sqrt(160) x sqrt(2) = 1.7 mV (input).
N1 outn inp sp vss nmos_slvt l=20n nfin=160
N2 outp inn sn vss nmos_slvt l=20n nfin=160
* Tails: 64 lvt fins each on vbn (the interface's 5 uA a fin): 0.31 mA a side. Split tails leave the
* DC current out of Rs, so the degeneration costs no headroom.
Ntp sp vbn vss vss nmos_lvt l=20n nfin=64
Ntn sn vbn vss vss nmos_lvt l=20n nfin=64
* Degeneration: Rs/2 = 550 ohm a side, 1 + gm Rs/2 about 4.7, so the DC gain is gm RL / 4.7 = 0.72
* (measured 0.73, -2.7 dB, at tt) and the most that the zero can lift the gain is about 13 dB.
Rs sp sn {1.1k*res_scale}
* Fixed source capacitance: 10 fF a side puts the code-0 zero near 29 GHz, so code 0 peaks by a
* small positive amount (0.1 to 0.3 dB) rather than a small droop from the output pole.
Cfp sp vss {10f*cap_scale}
Cfn sn vss {10f*cap_scale}
* Boost capacitors: Cu = 30 fF a side, binary weighted; code 7 adds 210 fF (zero near 1.3 GHz at tt),
* giving 7 to 9 dB at 5 GHz over the corners while every code step still adds peaking (0.5 dB or more
* at the top). Switch fins scale with the capacitor (32, 64, 128 slvt fins, gate at vdd when on):
* on-resistance about 6.6 kohm/fin at ss, so each switch stays near 1/5 of its capacitor's
* reactance at 5 GHz; off, its 11 aF/fin drain junction in series leaves under 1.5 fF.
C0p sp x0p {30f*cap_scale}
C0n sn x0n {30f*cap_scale}
C1p sp x1p {60f*cap_scale}
C1n sn x1n {60f*cap_scale}
C2p sp x2p {120f*cap_scale}
C2n sn x2n {120f*cap_scale}
Ns0p x0p b0 vss vss nmos_slvt l=20n nfin=32
Ns0n x0n b0 vss vss nmos_slvt l=20n nfin=32
Ns1p x1p b1 vss vss nmos_slvt l=20n nfin=64
Ns1n x1n b1 vss vss nmos_slvt l=20n nfin=64
Ns2p x2p b2 vss vss nmos_slvt l=20n nfin=128
Ns2n x2n b2 vss vss nmos_slvt l=20n nfin=128
* Wire loads
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_x0p x0p vss {cwire}
Cw_x0n x0n vss {cwire}
Cw_x1p x1p vss {cwire}
Cw_x1n x1n vss {cwire}
Cw_x2p x2p vss {cwire}
Cw_x2n x2n vss {cwire}
.ends ctle
