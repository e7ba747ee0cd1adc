* det_chop -- band swap and polarity chop at the rectifier inputs of NOTAR's band-energy detector
*
* What it is: the first mechanism of the detector's offset cancel (docs/interfaces.md, "Boost
* detector", offset cancel). It routes the two bands of band_filter to the two rectifiers:
*   sw = 0 (window A): high band -> rectifier a (rap / ran), low band -> rectifier b (rbp / rbn)
*   sw = 1 (window B): high band -> rectifier b,              low band -> rectifier a
* and crosses every pair (p <-> n) while pol = 1 (pol = ck1g25_i, 1.25 GHz, polb its complement):
*   rap = sw ? (pol ? lpn : lpp) : (pol ? hpn : hpp)      ran: the same with p and n exchanged
*   rbp = sw ? (pol ? hpn : hpp) : (pol ? lpn : lpp)      rbn: the same with p and n exchanged
* Rectifier b drives the integrator's inp, a its inn, in both windows, so that
*   VA - VB = G ((F_a + F_b)(lp) - (F_a + F_b)(hp)): no additive offset, and both bands through
* the same sum of rectifiers. The rectifiers square the difference, so the chop leaves the square
* term alone and moves each rectifier's linear term -2 k vos v (its follower pair's offset vos
* times the band) to 1.25 GHz, where the rectifier's 160 MHz output filter and the integrator
* take it out.
* Topology: one level of transmission gates (16: four on each output, one a source), each gate
* enabled by one of four decoded phases of (sw, pol): e00 = NOR(sw, pol), e01 = NOR(sw, polb),
* e10 = NOR(swb, pol), e11 = NOR(swb, polb), and their complements from NAND gates (e00b =
* NAND(swb, polb), ...), swb from an inverter. One level (not a chop level and a swap level in
* series) puts the fewest switch terminals and wires on the band nodes: each band node carries
* four gate terminals and each output four, with one wire.
*
* Pins
* | pin     | dir | domain | level / swing                                                        |
* |---------|-----|--------|----------------------------------------------------------------------|
* | hpp hpn | in  | analog | band_filter high band: DC at the CTLE output CM (0.49..0.61 V), about  |
* |         |     |        | 9..21 mV rms diff                                                    |
* | lpp lpn | in  | analog | band_filter low band, as hpp / hpn                                     |
* | rap ran | out | analog | to rectifier a (the integrator's inn side): one band, chopped         |
* | rbp rbn | out | analog | to rectifier b (the integrator's inp side): the other band, chopped    |
* | sw      | in  | CMOS   | det_sw from the logic: 0 window A, 1 window B (static in a window)     |
* | pol     | in  | clock  | ck1g25_i (clk_buf output), 1.25 GHz, 0..vdd                           |
* | polb    | in  | clock  | ck1g25b_i, complement of pol                                        |
* | vdd     | sup |        | 0.700 V (0.665..0.735 V): the detector's rail vdd_det                 |
* | vss     | sup |        | 0 V                                                                 |
*
* Bias: none (static CMOS and switches). Supply current: the decoders' C V f at 1.25 GHz, about
* 8 gates x 1 fF x 0.7 V x 1.25 GHz = 7 uA at most (two of the four phases toggle each edge).
* Expected node voltages: rap..rbn at the CTLE output CM (0.548 / 0.492 / 0.605 V tt / ss / ff)
* with no DC current through any gate (the rectifiers draw none); e.. / e..b at 0 or vdd; swb = !sw.
*
* Sizes and their reasons:
* - Gates: nmos_slvt 1 fin + pmos_slvt 1 fin. At the band CM (0.55 V tt) the PMOS carries the gate:
*   about 8 kohm a fin (slvt, tt, op), the NMOS adds at the low CM of ss (0.49 V: 38 kohm); the
*   rectifier input with its wire and the other three gates' terminals is about 0.5 fF, so the
*   gate's RC is about 4 ps (a pole near 40 GHz: 0.8 % of amplitude at 5 GHz, the same for both
*   rectifiers and both windows). One fin is the least load on the band nodes: the high band's
*   weight is a capacitive divider (Cser against Cdh and what hangs on hpp / hpn), so every
*   terminal here is taken out of band_filter's Cdh (band_filter.sp).
* - Decoders: 2-fin slvt NOR / NAND (each drives 4 gate fins and a wire), edges a few ps, so the
*   chop's phase gap or overlap at each edge is a few ps of 400 ps, the same in both windows.
*
* Mismatch arithmetic (15 mV / sqrt(nfin) a device): a gate's threshold offset moves its on
* resistance (about 10 % for 15 mV at 1 fin) and so its 4 ps RC by 0.4 ps: under 0.1 % of a band's
* power at 5 GHz, a gain error of one rectifier path, which the swap cancels to first order (both
* bands pass both paths). Charge injection at the chop edges (1 fin, about 0.02 fC) comes at the
* same rate in both windows and for both bands: a common term of the pair, cancelled by VA - VB.
* What is left: the chop's gap at the edges removes the same small share of each band's energy
* (second order, the same for both bands through the same rectifier).

.subckt det_chop hpp hpn lpp lpn rap ran rbp rbn sw pol polb vdd vss
* swb from sw
Nswn swb sw vss vss nmos_slvt l=20n nfin=2
Nswp swb sw vdd vdd pmos_slvt l=20n nfin=2
* decoded phases: e<sw><pol> = NOR, e<sw><pol>b = NAND of the complements
Nn00a e00 sw vss vss nmos_slvt l=20n nfin=2
Nn00b e00 pol vss vss nmos_slvt l=20n nfin=2
Np00a n00 sw vdd vdd pmos_slvt l=20n nfin=2
Np00b e00 pol n00 vdd pmos_slvt l=20n nfin=2
Nd00a e00b swb vdd vdd pmos_slvt l=20n nfin=2
Nd00b e00b polb vdd vdd pmos_slvt l=20n nfin=2
Ns00a e00b swb m00 vss nmos_slvt l=20n nfin=2
Ns00b m00 polb vss vss nmos_slvt l=20n nfin=2
Nn01a e01 sw vss vss nmos_slvt l=20n nfin=2
Nn01b e01 polb vss vss nmos_slvt l=20n nfin=2
Np01a n01 sw vdd vdd pmos_slvt l=20n nfin=2
Np01b e01 polb n01 vdd pmos_slvt l=20n nfin=2
Nd01a e01b swb vdd vdd pmos_slvt l=20n nfin=2
Nd01b e01b pol vdd vdd pmos_slvt l=20n nfin=2
Ns01a e01b swb m01 vss nmos_slvt l=20n nfin=2
Ns01b m01 pol vss vss nmos_slvt l=20n nfin=2
Nn10a e10 swb vss vss nmos_slvt l=20n nfin=2
Nn10b e10 pol vss vss nmos_slvt l=20n nfin=2
Np10a n10 swb vdd vdd pmos_slvt l=20n nfin=2
Np10b e10 pol n10 vdd pmos_slvt l=20n nfin=2
Nd10a e10b sw vdd vdd pmos_slvt l=20n nfin=2
Nd10b e10b polb vdd vdd pmos_slvt l=20n nfin=2
Ns10a e10b sw m10 vss nmos_slvt l=20n nfin=2
Ns10b m10 polb vss vss nmos_slvt l=20n nfin=2
Nn11a e11 swb vss vss nmos_slvt l=20n nfin=2
Nn11b e11 polb vss vss nmos_slvt l=20n nfin=2
Np11a n11 swb vdd vdd pmos_slvt l=20n nfin=2
Np11b e11 polb n11 vdd pmos_slvt l=20n nfin=2
Nd11a e11b sw vdd vdd pmos_slvt l=20n nfin=2
Nd11b e11b pol vdd vdd pmos_slvt l=20n nfin=2
Ns11a e11b sw m11 vss nmos_slvt l=20n nfin=2
Ns11b m11 pol vss vss nmos_slvt l=20n nfin=2
* transmission gates: four on each output, one for each phase
Ngrap00p rap e00b hpp vdd pmos_slvt l=20n nfin=1
Ngrap01p rap e01b hpn vdd pmos_slvt l=20n nfin=1
Ngrap10p rap e10b lpp vdd pmos_slvt l=20n nfin=1
Ngrap11p rap e11b lpn vdd pmos_slvt l=20n nfin=1
Ngran00p ran e00b hpn vdd pmos_slvt l=20n nfin=1
Ngran01p ran e01b hpp vdd pmos_slvt l=20n nfin=1
Ngran10p ran e10b lpn vdd pmos_slvt l=20n nfin=1
Ngran11p ran e11b lpp vdd pmos_slvt l=20n nfin=1
Ngrbp00p rbp e00b lpp vdd pmos_slvt l=20n nfin=1
Ngrbp01p rbp e01b lpn vdd pmos_slvt l=20n nfin=1
Ngrbp10p rbp e10b hpp vdd pmos_slvt l=20n nfin=1
Ngrbp11p rbp e11b hpn vdd pmos_slvt l=20n nfin=1
Ngrbn00p rbn e00b lpn vdd pmos_slvt l=20n nfin=1
Ngrbn01p rbn e01b lpp vdd pmos_slvt l=20n nfin=1
Ngrbn10p rbn e10b hpn vdd pmos_slvt l=20n nfin=1
Ngrbn11p rbn e11b hpp vdd pmos_slvt l=20n nfin=1
* Wire loads
Cw_swb swb vss {cwire}
Cw_e00 e00 vss {cwire}
Cw_e01 e01 vss {cwire}
Cw_e10 e10 vss {cwire}
Cw_e11 e11 vss {cwire}
Cw_e00b e00b vss {cwire}
Cw_e01b e01b vss {cwire}
Cw_e10b e10b vss {cwire}
Cw_e11b e11b vss {cwire}
Cw_n00 n00 vss {cwire}
Cw_n01 n01 vss {cwire}
Cw_n10 n10 vss {cwire}
Cw_n11 n11 vss {cwire}
Cw_m00 m00 vss {cwire}
Cw_m01 m01 vss {cwire}
Cw_m10 m10 vss {cwire}
Cw_m11 m11 vss {cwire}
Cw_rap rap vss {cwire}
Cw_ran ran vss {cwire}
Cw_rbp rbp vss {cwire}
Cw_rbn rbn vss {cwire}
.ends det_chop
