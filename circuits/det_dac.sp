* det_dac -- 8-bit trim DAC of NOTAR's band-energy detector (det_cmp's offset)
*
* What it is: sets the held level of det_cmp's gates through det_cds: rp - rn = (2k - 255) x
* 0.05 mV x vdd / 0.70 V for code k (t7..t0), a step of 0.1 mV (x vdd / 0.7 V) and a reach of
* +-12.75 mV, with the common mode near vdd - 0.15 V, where det_cds's PMOS gates are strong and
* det_cmp's NMOS pair works. The logic finds the code once (phase DCAL: zero band energy, an
* 8-step successive approximation, one vote a step) and holds it: it cancels det_cmp's offset and
* det_cds's charge mismatch.
* Topology: thr_dac's voltage-mode R-2R, 8 bits: one ladder a side (the rp ladder carries code k,
* the rn ladder 255 - k, each bit's two CMOS inverters drive one leg of each), and an attenuator
* Ra from each ladder output to a shared node t (Rt to vdd and a vbn-mirrored sink to vss).
* Law (ladder Thevenin vdd k / 256 behind R; a = Ra / (R + Ra) = 0.018286):
*   rp - rn = a vdd (2k - 255) / 256 = (2k - 255) x 0.05 mV x vdd / 0.700 V
*   CM = a vdd 255 / 512 + (1 - a) t,   t = vdd - Rt (Isink + 2 (t - vdd 255 / 512) / (R + Ra))
* The step is a ratio of resistors times vdd; the resistors' +-15 % spread and the bias do not
* enter it. The sum of the two ladders' Thevenin voltages is vdd 255 / 256 at every code, so the
* current into t and the CM do not move with the code.
*
* Pins
* | pin     | dir | domain | level / swing                                                      |
* |---------|-----|--------|--------------------------------------------------------------------|
* | t0..t7  | in  | CMOS   | det_trim[7:0] from the logic, t0 least significant; static         |
* | rp      | out | analog | to det_cds rp: CM + (2k - 255) x 0.025 mV (x vdd / 0.7 V)           |
* | rn      | out | analog | to det_cds rn: CM - (2k - 255) x 0.025 mV                           |
* | vbn     | in  | bias   | rx_bias vbn: 2 nmos_lvt fins here carry about 10 uA (the CM sink)   |
* | vdd     | sup |        | 0.700 V (0.665..0.735 V): vdd_det (the detector's energy group)     |
* | vss     | sup |        | 0 V                                                                |
*
* Bias and power: the ladders draw about vdd / (3R) each plus the attenuator's current (about 50 uA
*   into t): about 0.1 to 0.15 mA from vdd in all, 0.08 to 0.1 mW (0.005 pJ/bit at 20 Gb/s),
*   counted in the detector's group.
* Expected node voltages (tt): t 0.55 V; rp / rn at t +- (2k - 255) x 0.025 mV; driver outputs at 0
*   or vdd; ladder nodes between 0 and vdd by code.
* Output resistance: Ra || R, about 150 ohm a side (det_cds's sample lag is this plus its gate's
*   resistance times 24 fF), with 20 fF a side against det_cds's charge at each smp edge.
*
* Sizes and their reasons: R = 8 kohm (thr_dac's: leg resistors 2R less the drivers' 209 ohm);
* the attenuator Ra = a R / (1 - a) = 149 ohm sets both the 0.1 mV step and the low output
* resistance; Rt 2.53 kohm puts t at vdd - 0.15 V at tt with the sink's 10 uA and the ladders'
* 49 uA; drivers 24 / 32-fin slvt inverters (about 210 ohm either way, taken out of each leg).
*
* Mismatch arithmetic (15 mV / sqrt(nfin) a device): a driver's threshold offset (3 mV at 24
* fins) moves its leg by under 0.02 % (the leg is 16 kohm, the driver 210 ohm): an R-2R's major
* carry (127 -> 128) moves by about 80 e steps for a leg error e, under 0.02 step; the sink's
* mismatch moves the CM alone. Monotonic by a wide margin; resistor mismatch is not in the models
* (a 0.1 % leg mismatch at the MSB would give 0.1 step at the major carry: still monotonic).
* What is left: the step quantisation (at most one step, 0.1 mV at det_cmp's gate) and the
* drivers' on-resistance drift over corners and temperature (the midscale step by under 0.2 step).

.subckt det_dac t0 t1 t2 t3 t4 t5 t6 t7 rp rn vbn vdd vss
* bit drivers: tb<b> = !t<b> drives the rn ladder's leg, td<b> = t<b> the rp ladder's
Nan0 tb0 t0 vss vss nmos_slvt l=20n nfin=24
Nap0 tb0 t0 vdd vdd pmos_slvt l=20n nfin=32
Nbn0 td0 tb0 vss vss nmos_slvt l=20n nfin=24
Nbp0 td0 tb0 vdd vdd pmos_slvt l=20n nfin=32
Nan1 tb1 t1 vss vss nmos_slvt l=20n nfin=24
Nap1 tb1 t1 vdd vdd pmos_slvt l=20n nfin=32
Nbn1 td1 tb1 vss vss nmos_slvt l=20n nfin=24
Nbp1 td1 tb1 vdd vdd pmos_slvt l=20n nfin=32
Nan2 tb2 t2 vss vss nmos_slvt l=20n nfin=24
Nap2 tb2 t2 vdd vdd pmos_slvt l=20n nfin=32
Nbn2 td2 tb2 vss vss nmos_slvt l=20n nfin=24
Nbp2 td2 tb2 vdd vdd pmos_slvt l=20n nfin=32
Nan3 tb3 t3 vss vss nmos_slvt l=20n nfin=24
Nap3 tb3 t3 vdd vdd pmos_slvt l=20n nfin=32
Nbn3 td3 tb3 vss vss nmos_slvt l=20n nfin=24
Nbp3 td3 tb3 vdd vdd pmos_slvt l=20n nfin=32
Nan4 tb4 t4 vss vss nmos_slvt l=20n nfin=24
Nap4 tb4 t4 vdd vdd pmos_slvt l=20n nfin=32
Nbn4 td4 tb4 vss vss nmos_slvt l=20n nfin=24
Nbp4 td4 tb4 vdd vdd pmos_slvt l=20n nfin=32
Nan5 tb5 t5 vss vss nmos_slvt l=20n nfin=24
Nap5 tb5 t5 vdd vdd pmos_slvt l=20n nfin=32
Nbn5 td5 tb5 vss vss nmos_slvt l=20n nfin=24
Nbp5 td5 tb5 vdd vdd pmos_slvt l=20n nfin=32
Nan6 tb6 t6 vss vss nmos_slvt l=20n nfin=24
Nap6 tb6 t6 vdd vdd pmos_slvt l=20n nfin=32
Nbn6 td6 tb6 vss vss nmos_slvt l=20n nfin=24
Nbp6 td6 tb6 vdd vdd pmos_slvt l=20n nfin=32
Nan7 tb7 t7 vss vss nmos_slvt l=20n nfin=24
Nap7 tb7 t7 vdd vdd pmos_slvt l=20n nfin=32
Nbn7 td7 tb7 vss vss nmos_slvt l=20n nfin=24
Nbp7 td7 tb7 vdd vdd pmos_slvt l=20n nfin=32
* ladders: R = 8 kohm, legs 2R less the driver's 209 ohm; termination leg 2R
Rlp0 td0 p0 {15791*res_scale}
Rlp1 td1 p1 {15791*res_scale}
Rlp2 td2 p2 {15791*res_scale}
Rlp3 td3 p3 {15791*res_scale}
Rlp4 td4 p4 {15791*res_scale}
Rlp5 td5 p5 {15791*res_scale}
Rlp6 td6 p6 {15791*res_scale}
Rlp7 td7 rp {15791*res_scale}
Rsp0 p0 p1 {8000*res_scale}
Rsp1 p1 p2 {8000*res_scale}
Rsp2 p2 p3 {8000*res_scale}
Rsp3 p3 p4 {8000*res_scale}
Rsp4 p4 p5 {8000*res_scale}
Rsp5 p5 p6 {8000*res_scale}
Rsp6 p6 rp {8000*res_scale}
Rtp p0 vss {16000*res_scale}
Rln0 tb0 n0 {15791*res_scale}
Rln1 tb1 n1 {15791*res_scale}
Rln2 tb2 n2 {15791*res_scale}
Rln3 tb3 n3 {15791*res_scale}
Rln4 tb4 n4 {15791*res_scale}
Rln5 tb5 n5 {15791*res_scale}
Rln6 tb6 n6 {15791*res_scale}
Rln7 tb7 rn {15791*res_scale}
Rsn0 n0 n1 {8000*res_scale}
Rsn1 n1 n2 {8000*res_scale}
Rsn2 n2 n3 {8000*res_scale}
Rsn3 n3 n4 {8000*res_scale}
Rsn4 n4 n5 {8000*res_scale}
Rsn5 n5 n6 {8000*res_scale}
Rsn6 n6 rn {8000*res_scale}
Rtn n0 vss {16000*res_scale}
* attenuator and common mode
Rap rp t {149*res_scale}
Ran rn t {149*res_scale}
Rt vdd t {2530*res_scale}
Ncm t vbn vss vss nmos_lvt l=20n nfin=2
* output capacitors
Cp rp vss {20f*cap_scale}
Cn rn vss {20f*cap_scale}
* Wire loads
Cw_t t vss {cwire}
Cw_tb0 tb0 vss {cwire}
Cw_tb1 tb1 vss {cwire}
Cw_tb2 tb2 vss {cwire}
Cw_tb3 tb3 vss {cwire}
Cw_tb4 tb4 vss {cwire}
Cw_tb5 tb5 vss {cwire}
Cw_tb6 tb6 vss {cwire}
Cw_tb7 tb7 vss {cwire}
Cw_td0 td0 vss {cwire}
Cw_td1 td1 vss {cwire}
Cw_td2 td2 vss {cwire}
Cw_td3 td3 vss {cwire}
Cw_td4 td4 vss {cwire}
Cw_td5 td5 vss {cwire}
Cw_td6 td6 vss {cwire}
Cw_td7 td7 vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_p4 p4 vss {cwire}
Cw_p5 p5 vss {cwire}
Cw_p6 p6 vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_n5 n5 vss {cwire}
Cw_n6 n6 vss {cwire}
Cw_rp rp vss {cwire}
Cw_rn rn vss {cwire}
.ends det_dac
