* rx_lane: the whole NOTAR receiver slice from the differential pads to the 24 demux outputs
*
* What it is: the level above the leaf blocks (not a sign-off cell; decks .include it after
* the cells and circuits/demux8.sp). It holds no device of its own beyond the supply sense
* sources; every analog block is the transistor circuit of its own file.
* Topology:
*   padp/padn -> rx_pad (each side) -> rx_term (100 ohm to vtt) -> ctle (boost code b2:0)
*   ctle outp/outn -> os_short (offset cancel, en = os_en) and the three slicers
*   thr_dac (hi, mid, lo codes) -> thp/thn of each slicer
*   slicer q -> demux8 (1:8, 1.25 GHz words) -> hi_q0..7, mid_q0..7, lo_q0..7
*   ck10, ck5/ck5b, ck2g5/ck2g5b, ck1g25/ck1g25b -> one clk_buf each -> slicers and demuxes
*   iref -> rx_bias -> vbn (CTLE tails, DAC units, detector), vtt (termination tap)
*   ctle outp/outn -> band_filter -> high band -> rectifier -+
*                                 -> low band  -> rectifier -+-> integrator (inp: low band,
*      inn: high band; cleared by det_rst) -> det_cmp (at det_ck) -> det_q
*   det_ck and det_rst come from the logic straight to the integrator and det_cmp.
*
* Pins
* | name                 | dir | domain            | level |
* |----------------------|-----|-------------------|-------|
* | padp, padn           | in  | 10 GBd PAM4       | common mode about 0.45 V, 500 mVppd at the far end |
* | ck10                 | in  | 10 GHz clock      | 0..vdd, rises at the eye centre (after its clk_buf) |
* | ck5, ck5b            | in  | 5 GHz clock       | 0..vdd, as circuits/demux8.sp states |
* | ck2g5, ck2g5b        | in  | 2.5 GHz clock     | 0..vdd |
* | ck1g25, ck1g25b      | in  | 1.25 GHz clock    | 0..vdd |
* | b0, b1, b2           | in  | static CMOS       | boost code, b0 least significant |
* | hi_d0..6 etc.        | in  | static CMOS       | threshold DAC codes, d0 least significant |
* | os_en                | in  | static CMOS       | 1 shorts the CTLE outputs (offset cancel) |
* | det_ck, det_rst      | in  | CMOS              | detector clock (decides at each rise) and clear (1 clears) |
* | det_q                | out | CMOS              | detector sign: 1 = more boost, 0 = less, held between det_ck rises |
* | hi_q0..7 etc.        | out | 1.25 Gb/s CMOS    | slicer decisions, q0 earliest of each word |
* | iref                 | in  | bias              | 20 uA pushed in by the bench |
* | vdd, vss             | supply |                | 0.665 .. 0.735 V, 0 V |
*
* Supplies: each group that the energy row counts has its own rail, fed from vdd through a
* zero-volt sense source, so that the bench reads each group's current:
*   vs_ctle (CTLE), vs_slc (slicers), vs_dac (threshold DACs), vs_dmx (demux),
*   vs_ck (clock buffers), vs_det (band-energy detector: rectifiers, integrator, det_cmp),
*   vs_bias (rx_bias, os_short: not in the energy row).
* The sense sources are in series with the supply only, never in a signal path.
* Nets of this level are the outputs of the blocks, which carry their own wire loads.

.subckt rx_lane padp padn ck10 ck5 ck5b ck2g5 ck2g5b ck1g25 ck1g25b b0 b1 b2
+ hi_d0 hi_d1 hi_d2 hi_d3 hi_d4 hi_d5 hi_d6
+ mid_d0 mid_d1 mid_d2 mid_d3 mid_d4 mid_d5 mid_d6
+ lo_d0 lo_d1 lo_d2 lo_d3 lo_d4 lo_d5 lo_d6
+ os_en det_ck det_rst det_q
+ hi_q0 hi_q1 hi_q2 hi_q3 hi_q4 hi_q5 hi_q6 hi_q7
+ mid_q0 mid_q1 mid_q2 mid_q3 mid_q4 mid_q5 mid_q6 mid_q7
+ lo_q0 lo_q1 lo_q2 lo_q3 lo_q4 lo_q5 lo_q6 lo_q7
+ iref vdd vss

* supply sense sources (0 V): one rail a group
Vs_ctle vdd vdd_ctle 0
Vs_slc vdd vdd_slc 0
Vs_dac vdd vdd_dac 0
Vs_dmx vdd vdd_dmx 0
Vs_ck vdd vdd_ck 0
Vs_bias vdd vdd_bias 0
Vs_det vdd vdd_det 0

* front end
Xpadp padp vdd_bias vss rx_pad
Xpadn padn vdd_bias vss rx_pad
Xterm padp padn vtt vdd_bias vss rx_term
Xbias iref vbn vtt vdd_bias vss rx_bias
Xctle padp padn outp outn b0 b1 b2 vbn vdd_ctle vss ctle
Xos outp outn os_en vdd_bias vss os_short

* clock buffers, one a bench clock
Xck10 ck10 ck10_i vdd_ck vss clk_buf
Xck5 ck5 ck5_i vdd_ck vss clk_buf
Xck5b ck5b ck5b_i vdd_ck vss clk_buf
Xck2g5 ck2g5 ck2g5_i vdd_ck vss clk_buf
Xck2g5b ck2g5b ck2g5b_i vdd_ck vss clk_buf
Xck1g25 ck1g25 ck1g25_i vdd_ck vss clk_buf
Xck1g25b ck1g25b ck1g25b_i vdd_ck vss clk_buf

* threshold DACs, slicers and demuxes: upper, middle and lower
Xdac_hi hi_d0 hi_d1 hi_d2 hi_d3 hi_d4 hi_d5 hi_d6 thp_hi thn_hi vbn vdd_dac vss thr_dac
Xdac_mid mid_d0 mid_d1 mid_d2 mid_d3 mid_d4 mid_d5 mid_d6 thp_mid thn_mid vbn vdd_dac vss thr_dac
Xdac_lo lo_d0 lo_d1 lo_d2 lo_d3 lo_d4 lo_d5 lo_d6 thp_lo thn_lo vbn vdd_dac vss thr_dac
Xslc_hi outp outn thp_hi thn_hi ck10_i hi_q hi_qb vdd_slc vss slicer
Xslc_mid outp outn thp_mid thn_mid ck10_i mid_q mid_qb vdd_slc vss slicer
Xslc_lo outp outn thp_lo thn_lo ck10_i lo_q lo_qb vdd_slc vss slicer
Xdmx_hi hi_q ck5_i ck5b_i ck2g5_i ck2g5b_i ck1g25_i ck1g25b_i
+ hi_q0 hi_q1 hi_q2 hi_q3 hi_q4 hi_q5 hi_q6 hi_q7 vdd_dmx vss demux8
Xdmx_mid mid_q ck5_i ck5b_i ck2g5_i ck2g5b_i ck1g25_i ck1g25b_i
+ mid_q0 mid_q1 mid_q2 mid_q3 mid_q4 mid_q5 mid_q6 mid_q7 vdd_dmx vss demux8
Xdmx_lo lo_q ck5_i ck5b_i ck2g5_i ck2g5b_i ck1g25_i ck1g25b_i
+ lo_q0 lo_q1 lo_q2 lo_q3 lo_q4 lo_q5 lo_q6 lo_q7 vdd_dmx vss demux8

* band-energy detector on the CTLE outputs (the band filter has no supply)
Xbf outp outn hpp hpn lpp lpn vss band_filter
Xrect_hp hpp hpn rect_hp vbn vdd_det vss rectifier
Xrect_lp lpp lpn rect_lp vbn vdd_det vss rectifier
Xint rect_lp rect_hp int_p int_n det_rst vbn vdd_det vss integrator
Xdet_cmp int_p int_n det_ck det_q det_qb vdd_det vss det_cmp
.ends rx_lane
