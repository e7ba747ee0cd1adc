* det_cmp -- clocked comparator of NOTAR's band-energy detector
*
* What it is: decides the sign of the integrator's output at each rising edge of det_ck and holds
* it on q / qb until the next: q = 1 ("more boost") when inp - inn > 0 at the edge.
* Topology: StrongARM latch (one NMOS input pair on the integration nodes p / m, clocked tail,
* cross-coupled NMOS + PMOS regeneration, four precharge PMOS), one skewed inverter on each latch
* output, and a NOR set-reset latch that holds the decision while the latch precharges (ck low).
*
* Pins
* | pin | dir | domain | level / swing                                                        |
* |-----|-----|--------|----------------------------------------------------------------------|
* | inp | in  | analog | integrator outp: CM 0.38..0.52 V (ss..ff), +-50 mV diff at most        |
* | inn | in  | analog | integrator outn                                                      |
* | ck  | in  | clock  | det_ck, 0..vdd from the logic (625 MHz or slower); evaluates while high |
* | q   | out | CMOS   | 1 when inp - inn > 0 at the last ck rise; held until the next rise     |
* | qb  | out | CMOS   | complement of q                                                      |
* | vdd | sup |        | 0.700 V (0.665..0.735 V)                                             |
* | vss | sup |        | 0 V                                                                  |
*
* Bias: none (dynamic). Charge per decision about 5 fF x vdd: under 0.5 uA at 100 MHz of det_ck.
* Expected node voltages: ck low: p, m, xp, xm at vdd, sp = sm = 0, q / qb held; ck high: s falls
* to vss, one of xp / xm goes to vss (xp when inp wins), the other back to vdd.
* Block bench (ramps through 50 kohm and 200 fF, the integrator's output): offset under 1 nV at
* every corner, switching points of the up and down ramps within one 0.25 mV step.
* Offset: nominal circuit symmetric (no systematic offset); from mismatch (15 mV / sqrt(nfin) a
* device) about 15 * sqrt(2/16) = 5.3 mV from the pair and 15 * sqrt(2/8) = 7.5 mV from the
* latch NMOS, attenuated by the pair's gain during integration: about 6 mV sigma in all
* (docs/interfaces.md, "Boost detector", offset budget).
.subckt det_cmp inp inn ck q qb vdd vss
* Tail: 4 slvt fins; det_ck is slow, so a small tail for a long integration (more gain ahead of
* the latch) and little kickback onto the integrator's 200 fF outputs.
Ntail s ck vss vss nmos_slvt l=20n nfin=4
* Input pair: 16 slvt fins each (offset sigma 5.3 mV), 0.7 fF of gate on 200 fF.
N1 p inp s vss nmos_slvt l=20n nfin=16
N2 m inn s vss nmos_slvt l=20n nfin=16
* Regeneration: 8 NMOS and 8 PMOS slvt fins; speed does not matter at det_ck's rate.
N3 xp xm p vss nmos_slvt l=20n nfin=8
N4 xm xp m vss nmos_slvt l=20n nfin=8
N5 xp xm vdd vdd pmos_slvt l=20n nfin=8
N6 xm xp vdd vdd pmos_slvt l=20n nfin=8
* Precharge: 4 fins on the outputs, 2 on the integration nodes.
N7  xp ck vdd vdd pmos_slvt l=20n nfin=4
N8  xm ck vdd vdd pmos_slvt l=20n nfin=4
N9  p  ck vdd vdd pmos_slvt l=20n nfin=2
N10 m  ck vdd vdd pmos_slvt l=20n nfin=2
* Inverters, skewed low (1-fin PMOS, 3-fin NMOS): the common-mode dip of xp / xm early in
* evaluation does not set both; each latch output drives one inverter only (no state-dependent load).
N11 sp xp vdd vdd pmos_slvt l=20n nfin=1
N12 sp xp vss vss nmos_slvt l=20n nfin=3
N13 sm xm vdd vdd pmos_slvt l=20n nfin=1
N14 sm xm vss vss nmos_slvt l=20n nfin=3
* NOR set-reset latch: sp high (inp won) pulls qb low, then q high; sp = sm = 0 during precharge
* holds. 2-fin devices: q drives one register pin and wire.
N15 q_mid sm vdd vdd pmos_rvt l=20n nfin=2
N16 q qb q_mid vdd pmos_rvt l=20n nfin=2
N17 q sm vss vss nmos_rvt l=20n nfin=2
N18 q qb vss vss nmos_rvt l=20n nfin=2
N19 qb_mid sp vdd vdd pmos_rvt l=20n nfin=2
N20 qb q qb_mid vdd pmos_rvt l=20n nfin=2
N21 qb sp vss vss nmos_rvt l=20n nfin=2
N22 qb q vss vss nmos_rvt l=20n nfin=2
* Wire loads
Cw_s s vss {cwire}
Cw_p p vss {cwire}
Cw_m m vss {cwire}
Cw_xp xp vss {cwire}
Cw_xm xm vss {cwire}
Cw_sp sp vss {cwire}
Cw_sm sm vss {cwire}
Cw_q_mid q_mid vss {cwire}
Cw_qb_mid qb_mid vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
.ends det_cmp
