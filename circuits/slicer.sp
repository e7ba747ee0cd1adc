* slicer -- StrongARM decision latch of NOTAR with a threshold pair and an output latch
*
* What it is: the full-rate (10 GHz) PAM4 slicer. It samples inp - inn at the rising edge of ck,
* compares it with the threshold thp - thn set by its thr_dac, and holds the decision on q / qb
* (full-swing CMOS) for one unit interval.
* Topology: StrongARM latch (two identical NMOS pairs in parallel on the integration nodes p / m,
* each pair with its own clocked tail; cross-coupled NMOS + PMOS regeneration; four precharge
* PMOS), then one inverter on each output and a push-pull output latch with a weak keeper. The
* threshold pair is wired crossed (thn on the inp side, thp on the inn side), so the latch balances
* when inp - inn = thp - thn: the threshold equals thp - thn (gain ratio 1.00 +- 0.01 at tt and ss
* with equal common modes, 300 ohm on the inputs and the DAC on the thresholds). Separate tails keep
* the ratio near 1 when the two common modes differ (+3 % for the DAC 15 mV lower; a shared tail
* gave -16 %, and 1.18 at equal common modes from kickback).
*
* Pins
* | pin | dir | domain    | level / swing                                                       |
* |-----|-----|-----------|---------------------------------------------------------------------|
* | inp | in  | analog    | CTLE outp: CM vdd - 0.15 V x res_scale (0.49..0.61 V), up to +-180 mV diff |
* | inn | in  | analog    | CTLE outn                                                           |
* | thp | in  | analog    | thr_dac thp: CM vdd - 0.15 V; thp - thn = threshold, +-127 mV      |
* | thn | in  | analog    | thr_dac thn                                                         |
* | ck  | in  | clock     | 10 GHz 0..vdd from clk_buf; evaluates while high, precharges while low |
* | q   | out | CMOS      | 1 when inp - inn > threshold at the last ck rise; held for 100 ps     |
* | qb  | out | CMOS      | complement of q                                                     |
* | vdd | sup |           | 0.700 V (0.665..0.735 V)                                            |
* | vss | sup |           | 0 V                                                                 |
*
* Bias: none (dynamic). Supply current at 10 GHz with q toggling every cycle (slicer and DAC
* bench): 86 / 78 / 103 uA at tt / ss / ff, 60 / 52 / 75 uW. Load: designed for 2 fF on each of
* q / qb (two flop D pins and wire).
* Input capacitance of inp / inn, clocked at 10 GHz, 1 GHz probe: 1.04 / 0.92 / 1.25 fF at
* tt / ss / ff (0.44 fF with ck held low). ck load: 8 tail fins and 20 precharge fins, 1.6 fF
* (charge of one edge over vdd, tt).
* Kickback onto the inputs behind 300 ohm (no other capacitance on them): 37 mV pp common mode and
* 3.9 mV pp differential at tt (24 / 2.4 at ss, 54 / 6.2 at ff); gone within a few ps.
* Clock-to-q (ck 50 % to q 50 %, 5 mV overdrive, 2 fF load): 33 / 44.5 / 27 ps at tt / ss / ff.
* Offset from mismatch (15 mV / sqrt(nfin) a device, 20 fixed seeds, tt, raw runs outside the
* project's benches): sigma 8.5 mV, mostly the two input pairs and the cross-coupled NMOS; trimmed
* by the DAC code.
* Expected node voltages (tt): ck low: p, m, xp, xm at vdd (back within about 15 ps of the ck fall,
* also at ss), s1 / s2 near 0.48 V (the input common mode less a threshold); ck high: s1 / s2
* reach 0.15 V within 20 ps and then vss with p and m, one of xp / xm goes to vss and the other
* returns to vdd. xp is the output on the inp side: it falls when inp wins, which sets q.
.subckt slicer inp inn thp thn ck q qb vdd vss
* Tail switches: 4 slvt fins for each pair (8 in all against 96 input fins). A small tail makes the
* fall of s1 / s2 slower, which halves the kickback onto the inputs compared with 24 fins and gives
* the input devices a higher gm / I during integration (lower offset from the latch devices); it
* costs about 5 ps of delay. One tail a pair: the pairs do not trade current through a shared
* source node when their common modes differ, which holds the threshold gain ratio near 1.
Ntail1 s1 ck vss vss nmos_slvt l=20n nfin=4
Ntail2 s2 ck vss vss nmos_slvt l=20n nfin=4
* Main pair: 24 slvt fins each. Offset sigma of the pair 15 mV * sqrt(2/24) = 4.3 mV; input
* capacitance about 1.1 fF, so three slicers add a pole beyond 100 GHz on the CTLE's 480 ohm.
N1 p inp s1 vss nmos_slvt l=20n nfin=24
N2 m inn s1 vss nmos_slvt l=20n nfin=24
* Threshold pair: identical to the main pair (gain ratio near 1, linear law), crossed.
N3 p thn s2 vss nmos_slvt l=20n nfin=24
N4 m thp s2 vss nmos_slvt l=20n nfin=24
* Regeneration. The integration gain on p / m is below 1 at 0.7 V (slvt thresholds, half the tail
* current in the threshold pair), so the cross-coupled NMOS offset reaches the input almost
* unattenuated: 24 fins each keep it near the input pairs' share. PMOS 16 fins for a fast
* regeneration (estimated time constant 1.5 to 2 ps); 5 mV resolves well within the 50 ps high
* half at ss (clock-to-q 44.5 ps including the output latch).
N5 xp xm p vss nmos_slvt l=20n nfin=24
N6 xm xp m vss nmos_slvt l=20n nfin=24
N7 xp xm vdd vdd pmos_slvt l=20n nfin=16
N8 xm xp vdd vdd pmos_slvt l=20n nfin=16
* Precharge: 6 fins on the outputs and 4 on the integration nodes restore vdd within about
* 20 ps of the 50 ps low half at ss (no memory from the last decision).
N9  xp ck vdd vdd pmos_slvt l=20n nfin=6
N10 xm ck vdd vdd pmos_slvt l=20n nfin=6
N11 p  ck vdd vdd pmos_slvt l=20n nfin=4
N12 m  ck vdd vdd pmos_slvt l=20n nfin=4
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
* (no series stack in the path; a NOR latch here was 16 ps slower). 4-fin PMOS / 3-fin NMOS
* drivers move 2 fF of demux load plus wire in about 6 ps. All drivers are off during precharge
* (sp = sm = 0, xpb = xmb = vdd).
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
Cw_s1  s1  vss {cwire}
Cw_s2  s2  vss {cwire}
Cw_p   p   vss {cwire}
Cw_m   m   vss {cwire}
Cw_xp  xp  vss {cwire}
Cw_xm  xm  vss {cwire}
Cw_sp  sp  vss {cwire}
Cw_sm  sm  vss {cwire}
Cw_xpb xpb vss {cwire}
Cw_xmb xmb vss {cwire}
Cw_q   q   vss {cwire}
Cw_qb  qb  vss {cwire}
.ends slicer
