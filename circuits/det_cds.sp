* det_cds -- correlated double sampling between NOTAR's detector integrator and det_cmp
*
* What it is: the third mechanism of the detector's offset cancel. Series capacitors Cs carry
* the integrator's output to det_cmp's gates; while smp = 1 the gates are held at the trim DAC's
* outputs (rp, rn), so Cs charges to the integrator's output; smp falls at the end of window A
* (the gates then hold VA), the integrator is cleared and integrates window B, and det_cmp
* decides at det_ck's rise on
*   cp - cn = (rp - rn) + att (VA - VB),   att = Cs / (Cs + Cp)
* (crossed: Cs from in to cp and from ip to cn, so that VA > VB, the low band winning in A,
* still gives det_q = 1). Cp is what else hangs on cp: det_cmp's gate, the switch, the wire.
* Topology: per side one Cs, one transmission gate (cp <-> rp, on while smp = 1), and a dummy
* load Cd switched onto the integrator output while smp = 0 (Cd from in to dn, dn <-> rp by a
* gate on while smp = 0; the same on the ip side to rn). Inverters make smpb (the held gates'
* PMOS) and a delayed complement smpd / smpdb for the dummy's gates, so that the dummy joins
* after the sampling gates have opened.
* Why the dummy: while smp = 1 the integrator's output carries Cs to the DAC's low-impedance
* output; while smp = 0 it carries Cs in series with Cp, i.e. Cs (1 - att). Without the dummy the
* integrator's capacitance would differ by att Cs between windows A and B (about 10 % of its
* 200 fF), its gain over a window by about 6 %, and the difference VA - VB would keep 6 % of the
* additive offset O at the integrator's output (O reaches +-200 mV at 3 sigma): far above the
* signal. Cd = att Cs restores the same capacitance in both windows: its residue is the spread
* of Cp (device capacitance, +-6 % over the corners, 0.2 fF) in att Cs: under 0.1 % of the
* integrator's capacitance, under 0.06 % of O in VA - VB.
* Why strong switches on rp: a ramp on the integrator's output drives Cs dV/dt through the
* switch and the DAC's output resistance into rp; when smp falls the held sample lags by that
* resistance times Cs (as if window A ended that much earlier), and window B has no such lag.
* The residue is (Rsw + Rdac) Cs x the output's slope at the end of the window (about 5 mV/ns
* per sigma of O): (1.0 + 0.15 kohm) x 24 fF = 28 ps, 0.14 mV at one sigma of O, 2 x att x
* 0.22 mV = 0.39 mV of signal at the smallest nominal case.
*
* Pins
* | pin | dir | domain | level / swing                                                          |
* |-----|-----|--------|------------------------------------------------------------------------|
* | ip  | in  | analog | integrator outp: CM vdd - 0.25 V x res_scale (0.45 / 0.38 / 0.52 V),      |
* |     |     |        | up to +-200 mV diff with raw offsets (3 sigma)                           |
* | in  | in  | analog | integrator outn                                                        |
* | cp  | out | analog | to det_cmp inp: rp while smp = 1, then rp + att (in - in(smp fall))      |
* | cn  | out | analog | to det_cmp inn: rn while smp = 1, then rn + att (ip - ip(smp fall))      |
* | rp  | in  | analog | det_dac rp: CM 0.55 / 0.52 / 0.58 V (tt / ss / ff), 150 ohm               |
* | rn  | in  | analog | det_dac rn                                                             |
* | smp | in  | CMOS   | det_smp from the logic: 1 tracks (gates on rp / rn), 0 holds               |
* | vdd | sup |        | 0.700 V (0.665..0.735 V): vdd_det                                      |
* | vss | sup |        | 0 V                                                                   |
*
* Bias: none. Supply current: the inverters' C V f at the vote rate (under 0.1 uA).
* Expected node voltages (smp = 1, integrator cleared): cp = rp, cn = rn (DAC CM, 0.55 V tt);
* dn, dp floating near rp + (in - in at the last smp rise); smpb = !smp, smpd = !smp (delayed),
* smpdb = smp (delayed).
*
* Sizes and their reasons:
* - Cs 24 fF (scaled): det_cmp's 64-fin gate, the switch's terminals and the wire make Cp about
*   3 fF, att about 0.89 (det_blocks prints cds_att). A larger Cs raises att little and loads the
*   integrator (its capacitance rises by Cs in both windows, 12 %).
* - Cd 21 fF (scaled), att Cs at tt (det_blocks: the integrator's capacitance in the two states).
* - Held gates: pmos_rvt 12 fins (about 0.9 kohm at 0.55 V, tt) with nmos_rvt 4 fins (it conducts
*   at the low CM of ss and takes part of the PMOS's channel charge). rvt for leakage: cp floats
*   for about 13 ns with up to 0.1 V across the open gate; rvt leaks about 1 pA a fin there (slvt
*   130 pA: 0.8 mV on 24 fF), under 20 uV.
* - Dummy gates: pmos_rvt 4, nmos_rvt 2 fins: they carry Cd's charge only (no lag matters there).
*
* Mismatch arithmetic: the gates' threshold offsets change their channel charge (about 12 fins x
* 0.04 fC x 15 mV / 0.35 V / sqrt(12) a side: some 0.01 fC, 0.4 mV on 27 fF), a fixed offset at
* det_cmp, the same at every vote: the trim DAC takes it out with det_cmp's own offset. Cs and Cd
* carry no mismatch in these models; a 1 % mismatch of Cd against att Cs would leave 0.1 % of the
* integrator's capacitance between the windows (0.06 % of O, 0.04 mV at one sigma).
.subckt det_cds ip in cp cn rp rn smp vdd vss
* control: smpb for the held gates' PMOS; smpd / smpdb (three and four inverters) for the dummies
Ni1n smpb smp vss vss nmos_slvt l=20n nfin=2
Ni1p smpb smp vdd vdd pmos_slvt l=20n nfin=2
Ni2n smpx smpb vss vss nmos_slvt l=20n nfin=1
Ni2p smpx smpb vdd vdd pmos_slvt l=20n nfin=1
Ni3n smpd smpx vss vss nmos_slvt l=20n nfin=1
Ni3p smpd smpx vdd vdd pmos_slvt l=20n nfin=1
Ni4n smpdb smpd vss vss nmos_slvt l=20n nfin=1
Ni4p smpdb smpd vdd vdd pmos_slvt l=20n nfin=1
* series capacitors, crossed
Csp in cp {24f*cap_scale}
Csn ip cn {24f*cap_scale}
* held gates: cp <-> rp, cn <-> rn while smp = 1
Nhpp cp smpb rp vdd pmos_rvt l=20n nfin=12
Nhpn cp smp rp vss nmos_rvt l=20n nfin=4
Nhnp cn smpb rn vdd pmos_rvt l=20n nfin=12
Nhnn cn smp rn vss nmos_rvt l=20n nfin=4
* dummy loads: Cd onto the integrator's outputs while smp = 0
Cdp in dn {21f*cap_scale}
Cdn ip dp {21f*cap_scale}
Ndpp dn smpdb rp vdd pmos_rvt l=20n nfin=4
Ndpn dn smpd rp vss nmos_rvt l=20n nfin=2
Ndnp dp smpdb rn vdd pmos_rvt l=20n nfin=4
Ndnn dp smpd rn vss nmos_rvt l=20n nfin=2
* Wire loads
Cw_smpb smpb vss {cwire}
Cw_smpx smpx vss {cwire}
Cw_smpd smpd vss {cwire}
Cw_smpdb smpdb vss {cwire}
Cw_cp cp vss {cwire}
Cw_cn cn vss {cwire}
Cw_dn dn vss {cwire}
Cw_dp dp vss {cwire}
.ends det_cds
