* integrator -- differential integrator of NOTAR's band-energy detector
*
* What it is: integrates the difference of the two rectified bands (low band on inp, high band on
* inn) between clears, so the comparator reads the sign of the band balance over many symbols.
* Topology: NMOS differential pair N1 / N2 (slvt) with a tail sink Nt mirrored from vbn; resistor
* loads RL to vdd with integration capacitors Ci to vss on each output (a leaky gm-C integrator);
* an NMOS switch Nrst across the outputs clears their difference while rst is high.
*   d(outp - outn)/dt = (gm / Ci) (inp - inn) - (outp - outn) / tau,  tau = (RL || ro) Ci
* Block bench (driven by two rectifiers, loaded by det_cmp): gm / Ci = 7.2e8 / 4.7e8 / 9.8e8 /s
* and tau = (RL || ro) Ci = 8.4 / 10.9 / 6.1 ns at tt / ss / ff, DC gain gain x tau 6.0 / 5.1 / 6.0. The sign: inp above inn
* (the low band's weighted energy above the high band's) makes outp rise above outn.
*
* Pins
* | pin  | dir | domain | level / swing                                                           |
* |------|-----|--------|-------------------------------------------------------------------------|
* | inp  | in  | analog | rectifier out of the low band: 0.30..0.40 V (ss..ff), about 1 mV of signal |
* | inn  | in  | analog | rectifier out of the high band, as inp                                    |
* | outp | out | analog | CM vdd - 0.25 V x res_scale (0.45 / 0.38 / 0.52 V tt/ss/ff), +-50 mV diff at most |
* | outn | out | analog | as outp                                                                 |
* | rst  | in  | CMOS   | 1 clears outp - outn (level-sensitive); 0 integrates                      |
* | vbn  | in  | bias   | rx_bias vbn: one nmos_lvt fin on it carries 5 uA                          |
* | vdd  | sup |        | 0.700 V (0.665..0.735 V)                                                |
* | vss  | sup |        | 0 V                                                                     |
*
* Bias: 10 uA (tail, two lvt fins), 7 uW at tt.
* Expected node voltages (tt / ss / ff, inputs equal at the rectifiers' out0): outp = outn =
* vdd - 5 uA x RL: 0.45 / 0.38 / 0.52 V; s = out0 - Vgs: about 0.16 / 0.12 / 0.2 V (the tail
* keeps 3 kT/q or more at 100 C, so it stays near its 10 uA).
.subckt integrator inp inn outp outn rst vbn vdd vss
* Pair: 8 slvt fins each at 5 uA (0.6 uA a fin): weak inversion, the most gm for the current
* (about 0.15 mS), and a low Vgs that leaves the tail its headroom from the rectifiers' 0.27 V at ss.
N1 outn inp s vss nmos_slvt l=20n nfin=8
N2 outp inn s vss nmos_slvt l=20n nfin=8
* Tail: two lvt fins on vbn, 10 uA.
Nt s vbn vss vss nmos_lvt l=20n nfin=2
* Loads: 50 kohm drops 0.25 V (CM 0.45 V tt, in the comparator's input range at every corner);
* with 200 fF, tau = 10 ns, about the 127-symbol period of PRBS7, and gm RL about 7.
RLp vdd outp {50k*res_scale}
RLn vdd outn {50k*res_scale}
Cip outp vss {200f*cap_scale}
Cin outn vss {200f*cap_scale}
* Clear: 32 slvt fins, gate at vdd, 0.2 V or more of Vgs at every corner: under 2 kohm across
* 200 fF, so the difference clears within a few hundred ps and holds under a tenth of the
* pair's drive while rst is high (8 fins left 0.8 mV of a 4 mV input at tt).
Nrst outp rst outn vss nmos_slvt l=20n nfin=32
* Wire loads
Cw_s s vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
.ends integrator
