* thr_dac -- 7-bit threshold DAC of one NOTAR slicer
*
* What it is: sets the slicer threshold thp - thn = (2k - 127) mV x vdd / 0.70 V for code k (d6..d0),
* with the common mode of thp / thn near the CTLE's output common mode (vdd - 0.15 V at tt), so the
* slicer's threshold pair works at the same point as its main pair (gain ratio near 1, see slicer).
* Topology: voltage-mode R-2R, one ladder a side. Each bit has two CMOS inverters: the first (d_b ->
* db_b) drives leg b of the thn ladder, the second (db_b -> dd_b) leg b of the thp ladder, so the thp
* ladder carries code k and the thn ladder 127 - k. The ladders' outputs (MSB nodes) are thp and thn
* themselves; an attenuating resistor Ra from each to a shared node t (Rt to vdd, a vbn-mirrored sink
* to vss) scales the ladder swing down to 2 mV a code and lifts the common mode to vdd - 0.15 V.
* Law (ladder Thevenin: vdd k / 128 behind R; attenuation a = Ra / (R + Ra) = 0.18286):
*   thp - thn = a vdd (2k - 127) / 128 = (2k - 127) mV x vdd / 0.700 V
*   CM = a vdd 127 / 256 + (1 - a) t,   t = vdd - Rt (Icm + 2 I_Ra)
* The step is a ratio of resistors times vdd: the resistors' +-15 % spread and the bias current do not
* enter it, and no current source's mismatch does (the only sink, on t, moves the common mode alone).
* The drivers' on-resistance (about 210 ohm, 1.3 % of a leg) is taken out of each leg resistor, so a
* leg is 2R at tt; what is left of it over corners and temperature bends the midscale step by under
* 0.1 step (R-2R with legs 2R (1 + e): midscale step error about -40 e steps).
*
* Pins
* | pin   | dir | domain | level / swing                                                      |
* |-------|-----|--------|--------------------------------------------------------------------|
* | d0..6 | in  | CMOS   | code bits, d0 least significant; static (set by the training logic); |
* |       |     |        | each drives one 24 / 32-fin slvt inverter (56 gate fins)               |
* | thp   | out | analog | to slicer thp: CM + (2k - 127)/2 mV (x vdd / 0.7 V)                    |
* | thn   | out | analog | to slicer thn: CM - (2k - 127)/2 mV                                   |
* | vbn   | in  | bias   | rx_bias vbn, about 0.34 V: one nmos_lvt fin there carries 5 uA (here 8   |
* |       |     |        | fins with the drain at t, about 45 uA)                                |
* | vdd   | sup |        | 0.700 V (0.665..0.735 V)                                           |
* | vss   | sup |        | 0 V                                                                |
*
* Bias and power: no bias current but the common-mode sink (45 uA); the ladders draw 90 to 175 uA
*   from vdd by code. Supply current 134..219 uA by code at tt (0.135 mW mean over the codes; 0.113
*   at ss, 0.169 at ff), 142 uA (0.10 mW) at code 64 while the slicer toggles (slicer_dc bench).
* Expected node voltages (tt): t 0.594 V; thp / thn 0.549 V +- (2k - 127)/2 mV; driver outputs
*   db<b> / dd<b> at 0 or vdd; ladder nodes p<b> / n<b> between 0.01 and 0.66 V by code (p0 0.008 V,
*   p3 0.061 V, p5 0.243 V at code 0; the n ladder mirrors it).
* Output resistance a R = 1.46 kohm a side, 40 fF each side (58 ps).
* Devices: 29 transistors (14 inverters and the sink; the current-steering DAC it replaces had 39),
* 31 resistors, 2 capacitors.
*
* Figures at tt / ss / ff: bench thr_dac_dc (the DAC alone at its operating point, all 128 codes,
* vbn from the 20 uA reference diode), bench slicer_dc (slicer-referred) and bench slicer:
*   DAC step (thp - thn)          2.000 / 1.897 / 2.101 mV      reach +-127.0 / +-120.5 / +-133.4 mV
*   largest step error (DNL)      0.01 / 0.09 / 0.04 steps (at midscale, 63 -> 64: +0.01 / -0.09 /
*                                 +0.04); INL under 0.05 step at every corner
*   common mode                   0.549 / 0.516 / 0.582 V (CTLE outputs 0.548 / 0.492 / 0.605 V:
*                                 within 25 mV; vdd - 0.15 V is 0.550 / 0.515 / 0.585 V)
*   slicer threshold step         2.023 / 1.913 / 2.123 mV (threshold_step_mv: least squares over
*                                 codes 0, 32, 64, 96, 127); thresholds within 0.5 / 2.2 / 2.9 % of
*                                 the 254 mV span of the nominal (2k - 127) mV law, the supply ratio
*                                 accounting for all but about 1 % (threshold_err_max_pct_span)
*   settling after a code step    0.12 / 0.50 / 0.01 mV left 400 ps (4 decisions) after a 64 mV step
*                                 (dac_settle_err_mv; the logic ignores 8 decisions after a step)
*   slicer kickback on thp - thn  1.1 / 0.9 / 1.7 mV pp (dac_kick_mv, toggling at 10 GHz)
*   drift 0 -> 100 C, codes held  DAC alone (thr_dac_dc, codes 0, 63, 64, 127, the corner's process
*                                 and supply): at most 0.17 / 0.18 / 0.17 mV (+0.17 mV at code 0,
*                                 -0.17 mV at 127: the drivers' on-resistance rises with temperature).
*                                 Through the trimmed slicer (bench slicer_drift, tt, six samples):
*                                 the residual offsets move by -0.4 .. +1.8 mV, the slicer's own
*                                 mismatch offset, not the DAC's
*   supply: thp - thn scales with vdd (a 35 mV supply step moves a threshold by 5 % of itself,
*                                 about 5 mV at +-100 mV; at midscale under 0.05 mV)
*   mismatch (bench slicer, 30 fixed-seed samples, every device of slicer and DAC at 15 mV /
*                                 sqrt(nfin)): trimmed offset at most 2.18 / 2.09 / 2.53 mV; raw
*                                 offset sigma 6.61 / 6.61 / 7.04 mV, worst 13.9 / 13.9 / 14.9 mV;
*                                 trim codes 57..70 / 57..70 / 58..70. The DAC at the trimmed codes
*                                 stays within 0.13 mV of its law: its devices' mismatch adds no
*                                 code-dependent error of note (drivers only, 1.3 % of a leg)
.subckt thr_dac d0 d1 d2 d3 d4 d5 d6 thp thn vbn vdd vss
* Bit drivers: slvt inverters, 24-fin NMOS and 32-fin PMOS (about 210 ohm on either side at tt, 250
* at ss, 175 at ff: the PMOS has 1.33 x the NMOS's resistance a fin, so the two states of a leg match
* and the code does not bend the law). Their threshold mismatch (15 mV / sqrt(24) = 3 mV) moves a
* leg's resistance by under 0.02 %: the DAC adds no code-dependent mismatch of note. Static, so they
* draw no current but the ladders'.

Nan0 db0 d0 vss vss nmos_slvt l=20n nfin=24
Nap0 db0 d0 vdd vdd pmos_slvt l=20n nfin=32
Nbn0 dd0 db0 vss vss nmos_slvt l=20n nfin=24
Nbp0 dd0 db0 vdd vdd pmos_slvt l=20n nfin=32
Nan1 db1 d1 vss vss nmos_slvt l=20n nfin=24
Nap1 db1 d1 vdd vdd pmos_slvt l=20n nfin=32
Nbn1 dd1 db1 vss vss nmos_slvt l=20n nfin=24
Nbp1 dd1 db1 vdd vdd pmos_slvt l=20n nfin=32
Nan2 db2 d2 vss vss nmos_slvt l=20n nfin=24
Nap2 db2 d2 vdd vdd pmos_slvt l=20n nfin=32
Nbn2 dd2 db2 vss vss nmos_slvt l=20n nfin=24
Nbp2 dd2 db2 vdd vdd pmos_slvt l=20n nfin=32
Nan3 db3 d3 vss vss nmos_slvt l=20n nfin=24
Nap3 db3 d3 vdd vdd pmos_slvt l=20n nfin=32
Nbn3 dd3 db3 vss vss nmos_slvt l=20n nfin=24
Nbp3 dd3 db3 vdd vdd pmos_slvt l=20n nfin=32
Nan4 db4 d4 vss vss nmos_slvt l=20n nfin=24
Nap4 db4 d4 vdd vdd pmos_slvt l=20n nfin=32
Nbn4 dd4 db4 vss vss nmos_slvt l=20n nfin=24
Nbp4 dd4 db4 vdd vdd pmos_slvt l=20n nfin=32
Nan5 db5 d5 vss vss nmos_slvt l=20n nfin=24
Nap5 db5 d5 vdd vdd pmos_slvt l=20n nfin=32
Nbn5 dd5 db5 vss vss nmos_slvt l=20n nfin=24
Nbp5 dd5 db5 vdd vdd pmos_slvt l=20n nfin=32
Nan6 db6 d6 vss vss nmos_slvt l=20n nfin=24
Nap6 db6 d6 vdd vdd pmos_slvt l=20n nfin=32
Nbn6 dd6 db6 vss vss nmos_slvt l=20n nfin=24
Nbp6 dd6 db6 vdd vdd pmos_slvt l=20n nfin=32
* Ladders (R = 8 kohm, legs 2R): leg resistors 2R less the drivers' 209 ohm; the termination leg, with
* no driver, is 2R. R sets the power (ladder current 2 x 0.7 V / (about 3R) and the attenuator) and
* the output resistance a R = 1.46 kohm.
Rlp0 dd0 p0 {15791*res_scale}
Rlp1 dd1 p1 {15791*res_scale}
Rlp2 dd2 p2 {15791*res_scale}
Rlp3 dd3 p3 {15791*res_scale}
Rlp4 dd4 p4 {15791*res_scale}
Rlp5 dd5 p5 {15791*res_scale}
Rlp6 dd6 thp {15791*res_scale}
Rsp0 p0 p1 {8000*res_scale}
Rsp1 p1 p2 {8000*res_scale}
Rsp2 p2 p3 {8000*res_scale}
Rsp3 p3 p4 {8000*res_scale}
Rsp4 p4 p5 {8000*res_scale}
Rsp5 p5 thp {8000*res_scale}
Rtp p0 vss {16000*res_scale}
Rln0 db0 n0 {15791*res_scale}
Rln1 db1 n1 {15791*res_scale}
Rln2 db2 n2 {15791*res_scale}
Rln3 db3 n3 {15791*res_scale}
Rln4 db4 n4 {15791*res_scale}
Rln5 db5 n5 {15791*res_scale}
Rln6 db6 thn {15791*res_scale}
Rsn0 n0 n1 {8000*res_scale}
Rsn1 n1 n2 {8000*res_scale}
Rsn2 n2 n3 {8000*res_scale}
Rsn3 n3 n4 {8000*res_scale}
Rsn4 n4 n5 {8000*res_scale}
Rsn5 n5 thn {8000*res_scale}
Rtn n0 vss {16000*res_scale}
* Attenuator and common mode: Ra = R a / (1 - a) = 1.79 kohm from each output to t; t = vdd - 0.106 V
* at tt from Rt and the sink plus the ladders' current through Ra (about 25 uA a side). The sink is a
* fixed current (8 lvt fins on vbn, 45 uA), so part of the drop scales with res_scale as the CTLE's
* does; its mismatch (about 8 % sigma) moves the common mode by about 3 mV, the threshold not at all.
Rap thp t {1790*res_scale}
Ran thn t {1790*res_scale}
Rt vdd t {1130*res_scale}
Ncm t vbn vss vss nmos_lvt l=20n nfin=8
* Output hold capacitors against the slicer's kickback: 40 fF a side on 1.46 kohm, 58 ps (a code
* change settles to 0.5 step within about 6 decisions of 100 ps from full scale).
Cp thp vss {40f*cap_scale}
Cn thn vss {40f*cap_scale}
* Wire loads
Cw_t t vss {cwire}
Cw_db0 db0 vss {cwire}
Cw_db1 db1 vss {cwire}
Cw_db2 db2 vss {cwire}
Cw_db3 db3 vss {cwire}
Cw_db4 db4 vss {cwire}
Cw_db5 db5 vss {cwire}
Cw_db6 db6 vss {cwire}
Cw_dd0 dd0 vss {cwire}
Cw_dd1 dd1 vss {cwire}
Cw_dd2 dd2 vss {cwire}
Cw_dd3 dd3 vss {cwire}
Cw_dd4 dd4 vss {cwire}
Cw_dd5 dd5 vss {cwire}
Cw_dd6 dd6 vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_p4 p4 vss {cwire}
Cw_p5 p5 vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_n5 n5 vss {cwire}
Cw_thp thp vss {cwire}
Cw_thn thn vss {cwire}
.ends thr_dac
