* det_cmp -- clocked comparator of NOTAR's band-energy detector
*
* What it is: decides the sign of its input difference at each rising edge of det_ck and holds it
* on q / qb until the next: q = 1 ("more boost") when inp - inn > 0 at the edge. With the offset
* cancel its inputs are det_cds's held gates cp / cn (inp = cp, inn = cn), at the trim DAC's
* common mode, and it decides on (rp - rn) + att (VA - VB) + its own offset; the trim DAC takes
* that offset out (det_dac, det_cds).
* Topology: StrongARM latch (one NMOS input pair on the integration nodes p / m, clocked tail,
* cross-coupled NMOS + PMOS regeneration, four precharge PMOS), one skewed inverter on each latch
* output, and a NOR set-reset latch that holds the decision while the latch precharges (ck low).
*
* Pins
* | pin | dir | domain | level / swing                                                        |
* |-----|-----|--------|----------------------------------------------------------------------|
* | inp | in  | analog | det_cds cp: CM at det_dac's, 0.55 / 0.52 / 0.58 V (tt / ss / ff), a few  |
* |     |     |        | mV diff at the decision (+-0.1 V while the integrator is cleared)      |
* | inn | in  | analog | det_cds cn                                                           |
* | ck  | in  | clock  | det_ck, 0..vdd from the logic (625 MHz or slower); evaluates while high |
* | q   | out | CMOS   | 1 when inp - inn > 0 at the last ck rise; held until the next rise     |
* | qb  | out | CMOS   | complement of q                                                      |
* | vdd | sup |        | 0.700 V (0.665..0.735 V)                                             |
* | vss | sup |        | 0 V                                                                  |
*
* Bias: none (dynamic). Charge per decision about 10 fF x vdd: under 1 uA at 100 MHz of det_ck.
* Expected node voltages: ck low: p, m, xp, xm at vdd, s near vss + leakage, q / qb held; ck high:
* s falls to vss, one of xp / xm goes to vss (xp when inp wins), the other back to vdd.
* Block bench (det_blocks): ramps through 50 kohm and 200 fF at the DAC's CM; cmp_offset_v is the
* mean of the up and down switching points (nominal circuit symmetric: under a few uV).
*
* Sizes and their reasons (offset from mismatch, 15 mV / sqrt(nfin) a device; the budget: sigma
* under about 3.5 mV so that 3 sigma lies inside the trim DAC's +-12.75 mV):
* - input pair 64 slvt fins each: 15 x sqrt(2 / 64) = 2.65 mV; 2.6 fF of gate on det_cds's
*   24 fF (att about 0.89).
* - regeneration NMOS and PMOS 12 fins each: 15 x sqrt(2 / 12) = 6.1 mV each pair, referred to the
*   input by the pair's gain during integration (about 5 with the 4-fin tail): about 1.2 mV each.
* - in all about sqrt(2.65^2 + 1.2^2 + 1.2^2) = 3.1 mV sigma, 9.3 mV at 3 sigma.
* What is left after the trim: the DAC's step (0.1 mV at most at the gate) and the offset's drift
* between calibration and votes (temperature, supply).
.subckt det_cmp inp inn ck q qb vdd vss
* Tail: 4 slvt fins; det_ck is slow, so a small tail for a long integration (more gain ahead of
* the latch) and little kickback onto the integrator's 200 fF outputs.
Ntail s ck vss vss nmos_slvt l=20n nfin=4
* Input pair: 64 slvt fins each (offset sigma 2.65 mV), 2.6 fF of gate on det_cds's 24 fF.
N1 p inp s vss nmos_slvt l=20n nfin=64
N2 m inn s vss nmos_slvt l=20n nfin=64
* Regeneration: 12 NMOS and 12 PMOS slvt fins (offset 6.1 mV a pair, over the pair's gain).
N3 xp xm p vss nmos_slvt l=20n nfin=12
N4 xm xp m vss nmos_slvt l=20n nfin=12
N5 xp xm vdd vdd pmos_slvt l=20n nfin=12
N6 xm xp vdd vdd pmos_slvt l=20n nfin=12
* Precharge: 4 fins on the outputs and on the integration nodes (the pair's 64-fin drains).
N7  xp ck vdd vdd pmos_slvt l=20n nfin=4
N8  xm ck vdd vdd pmos_slvt l=20n nfin=4
N9  p  ck vdd vdd pmos_slvt l=20n nfin=4
N10 m  ck vdd vdd pmos_slvt l=20n nfin=4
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
