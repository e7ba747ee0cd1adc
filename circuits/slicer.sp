* slicer -- StrongARM decision latch of NOTAR with a threshold pair and an output SR latch
*
* What it is: the full-rate (10 GHz) PAM4 slicer. It samples inp - inn at the rising edge of ck,
* compares it with the threshold thp - thn set by the block's thr_dac, and holds the decision on
* q / qb (full-swing CMOS) for one unit interval.
* Topology: StrongARM latch (clocked NMOS tail, two NMOS pairs in parallel on the integration
* nodes p / m, cross-coupled NMOS + PMOS regeneration, four precharge PMOS), then a cross-coupled
* NAND2 SR latch. The threshold pair is wired crossed (thn on the inp side, thp on the inn side),
* so the latch balances when inp - inn = thp - thn. Main and threshold pairs are identical devices:
* at equal common modes their nonlinearities cancel exactly and the threshold equals thp - thn
* (gain ratio 1; a common-mode difference of the two pairs moves the ratio a little).
*
* Pins
* | pin | dir | domain    | level / swing                                                     |
* |-----|-----|-----------|-------------------------------------------------------------------|
* | inp | in  | analog    | CTLE outp: CM vdd - 0.15 V (0.50..0.58 V), up to +-180 mV diff      |
* | inn | in  | analog    | CTLE outn                                                         |
* | thp | in  | analog    | thr_dac thp: CM vdd - 0.15 V, thp - thn = threshold, +-127 mV      |
* | thn | in  | analog    | thr_dac thn                                                       |
* | ck  | in  | clock     | 10 GHz 0..vdd from clk_buf; evaluate while high, precharge while low |
* | q   | out | CMOS      | 1 when inp - inn > thp - thn at the last ck rise; held for 100 ps   |
* | qb  | out | CMOS      | complement of q                                                   |
* | vdd | sup |           | 0.700 V (0.665..0.735 V)                                          |
* | vss | sup |           | 0 V                                                               |
*
* Bias: none (dynamic). Supply current: about 40 to 70 uA average at 10 GHz, tt (printed by the
* slicer and DAC bench). Input capacitance of inp / inn: about 0.4 fF each (gate of one 6-fin device
* plus the share of its drain node through Cgd), see the slicer and DAC bench notes.
* Expected node voltages: ck low: p, m, xp, xm at vdd; ck high: tail node s falls to about 0.1 V,
* one of xp / xm goes to vss and the other returns to vdd within about 20 ps (tt, 5 mV overdrive).
* xp is the output on the inp side: it falls when inp wins, which sets q.
.subckt slicer inp inn thp thn ck q qb vdd vss
* Tail switch: 16 slvt fins carry the four input devices' current with about 0.1 V across it at
* tt, so the pairs keep gm when the input common mode is low (0.50 V at ss).
Ntail s ck vss vss nmos_slvt l=20n nfin=24
* Main pair: 6 slvt fins each. gm about 0.6 mS a side at the start of evaluation; the offset sigma
* of the pair is 15 mV/sqrt(6)*sqrt(2) = 8.7 mV (trimmed by the threshold training); input gate
* capacitance stays near 0.3 fF, so the CTLE (300 ohm) sees a pole beyond 100 GHz.
N1 p inp s vss nmos_slvt l=20n nfin=12
N2 m inn s vss nmos_slvt l=20n nfin=12
* Threshold pair: identical to the main pair (gain ratio 1), crossed: thn adds to the inp side.
N3 p thn s vss nmos_slvt l=20n nfin=12
N4 m thp s vss nmos_slvt l=20n nfin=12
* Regeneration: NMOS 4 fins and PMOS 4 fins each side; the loop gm (about 1 mS) on 1.5 fF nodes gives
* a regeneration time constant near 2.5 ps, so a 5 mV overdrive resolves in well under 50 ps.
N5 xp xm p vss nmos_slvt l=20n nfin=4
N6 xm xp m vss nmos_slvt l=20n nfin=4
N7 xp xm vdd vdd pmos_slvt l=20n nfin=4
N8 xm xp vdd vdd pmos_slvt l=20n nfin=4
* Precharge: 3 fins on the outputs and 2 on the integration nodes restore vdd within 20 ps at ss.
N9  xp ck vdd vdd pmos_slvt l=20n nfin=3
N10 xm ck vdd vdd pmos_slvt l=20n nfin=3
N11 p  ck vdd vdd pmos_slvt l=20n nfin=2
N12 m  ck vdd vdd pmos_slvt l=20n nfin=2
* Buffers: xp / xm drive only one inverter each, so their load does not depend on the state of
* the output latch (a NAND latch on xp / xm directly gave a state-dependent gate load, i.e. memory,
* larger than 5 mV). First inverter skewed low (1-fin PMOS, 3-fin NMOS, threshold near 0.3 V) so
* the common-mode dip of xp / xm early in evaluation does not set both sides; the second inverter
* gives the active-low copy for the PMOS drivers.
N13 sp  xp vdd vdd pmos_slvt l=20n nfin=1
N14 sp  xp vss vss nmos_slvt l=20n nfin=3
N15 sm  xm vdd vdd pmos_slvt l=20n nfin=1
N16 sm  xm vss vss nmos_slvt l=20n nfin=3
N17 xpb sp vdd vdd pmos_slvt l=20n nfin=2
N18 xpb sp vss vss nmos_slvt l=20n nfin=2
N19 xmb sm vdd vdd pmos_slvt l=20n nfin=2
N20 xmb sm vss vss nmos_slvt l=20n nfin=2
* Output latch, push-pull: when inp wins, sp pulls qb down and xpb pulls q up at the same time
* (no series stack in the path). 4-fin PMOS / 3-fin NMOS drivers move 2 fF of demux load plus
* wire in about 6 ps. Drivers are off during precharge (sp = sm = 0, xpb = xmb = vdd).
N21 q   xpb vdd vdd pmos_slvt l=20n nfin=4
N22 q   sm  vss vss nmos_slvt l=20n nfin=3
N23 qb  xmb vdd vdd pmos_slvt l=20n nfin=4
N24 qb  sp  vss vss nmos_slvt l=20n nfin=3
* Keeper: cross-coupled 1-fin rvt inverters hold q / qb through the precharge half; about one
* tenth of the drivers' strength, so the drivers overwrite it without a long fight.
N25 q   qb vdd vdd pmos_rvt l=20n nfin=1
N26 q   qb vss vss nmos_rvt l=20n nfin=1
N27 qb  q  vdd vdd pmos_rvt l=20n nfin=1
N28 qb  q  vss vss nmos_rvt l=20n nfin=1
* Wire loads
Cw_s  s  vss {cwire}
Cw_p  p  vss {cwire}
Cw_m  m  vss {cwire}
Cw_xp xp vss {cwire}
Cw_xm xm vss {cwire}
Cw_sp sp vss {cwire}
Cw_sm sm vss {cwire}
Cw_xpb xpb vss {cwire}
Cw_xmb xmb vss {cwire}
Cw_q  q  vss {cwire}
Cw_qb qb vss {cwire}
.ends slicer
