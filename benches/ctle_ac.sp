NOTAR ctle ac bench: CTLE peaking at 5 GHz over 10 MHz for the 8 boost codes, real front end and load
* What it tests: the CTLE's transfer (outp - outn)/(padp - padn) from 10 MHz to 20 GHz at each of the
*   8 boost codes, driven through the real front end (50 ohm a side from the bench source, rx_pad on
*   each pad, rx_term, rx_bias from a 20 uA reference) and loaded by its real next stage (three slicer
*   cells with ck held low through 50 ohm, their threshold pair held at the output common mode through
*   100 kohm, os_short with en = 0, and the band-energy detector's input: band_filter and its two
*   rectifiers).
* How it is run: through the sign-off command (bench ctle), which writes the corner header (models,
*   .temp, vdd, res_scale, cap_scale, cwire) and includes the cells rx_pad, rx_term, rx_bias, ctle,
*   os_short, slicer, band_filter and rectifier ahead of this body: signoff sim signoff/notar.toml ctle --corner ss.
*   One operating point and one ac analysis (10 MHz to 20 GHz, 50 points a decade) over 8 copies of
*   the circuit, one copy per code, each with its own code sources and its own CTLE supply source.
* What passes (the specification's CTLE rows, slow corner): peaking_code0_db <= 1,
*   peaking_code7_db >= 6, monotonic_codes = 8 (every corner). The other figures are printed for
*   the interfaces: dc_gain_code0_db (target -10 dB), output_cm_v (target vdd - 0.15 V), vtt_v,
*   vbn_v, ctle_supply_ma (CTLE alone, from its own supply source). The measures behind the
*   peaking, gain_10meg_code<k>_db and gain_5g_code<k>_db, are printed too (for the model's CTLE
*   per code). Code 0's peaking must also stay above 0 dB: a lone maximum met only by a negative
*   figure does not count as met.
* Peaking and DC gain are the CTLE's own: output difference over the difference at its input pins
*   (the pads), so the pad pole is not counted. fe_loss_5g_db prints the front end's own droop at
*   5 GHz against 10 MHz (pad difference over the source difference), for the lane's budget.
* The deck fails (quits with exit code 1) if any measure finds nothing.

* ---- one copy: bench source, front end, bias, CTLE under test, real load ----
.subckt ctle_ac_fe b0 b1 b2 padp padn outp outn vtt vbn vddc vdd vss
* bench source: 1 V ac differential (0.5 V a side, opposite phase) at the 0.45 V driver common mode, 50 ohm a side
Vsp srcp vss dc 0.45 ac 0.5
Vsn srcn vss dc 0.45 ac 0.5 180
Rsp srcp padp 50
Rsn srcn padn 50
Xpadp padp vdd vss rx_pad
Xpadn padn vdd vss rx_pad
Xterm padp padn vtt vdd vss rx_term
* bench reference: 20 uA pushed into iref, 1 Mohm across the source
Iref vdd iref dc 20u
Riref vdd iref 1meg
Xbias iref vbn vtt vdd vss rx_bias
Xctle padp padn outp outn b0 b1 b2 vbn vddc vss ctle
* offset-cancel short, off (en held at 0 through 1 kohm)
Ren en vss 1k
Xos outp outn en vdd vss os_short
* three slicers: ck held at 0 through 50 ohm, thresholds at the output common mode through 100 kohm
Rcmp outp cmx 100k
Rcmn outn cmx 100k
Rck ck vss 50
Rthp cmx thp 1k
Rthn cmx thn 1k
Xshi outp outn thp thn ck qhi qbhi vdd vss slicer
Xsmid outp outn thp thn ck qmid qbmid vdd vss slicer
Xslo outp outn thp thn ck qlo qblo vdd vss slicer
* the band-energy detector's input: band_filter with its two rectifiers
Xbf outp outn hpp hpn lpp lpn vss band_filter
Xrh hpp hpn rh vbn vdd vss rectifier
Xrl lpp lpn rl vbn vdd vss rectifier
.ends ctle_ac_fe

Vdd vdd 0 {vdd}
* code 0 = b2 b1 b0 = 000, CMOS levels through 1 kohm
Vb0_0 bs0_0 0 0
Rb0_0 bs0_0 b0_0 1k
Vb1_0 bs1_0 0 0
Rb1_0 bs1_0 b1_0 1k
Vb2_0 bs2_0 0 0
Rb2_0 bs2_0 b2_0 1k
Vddc_0 vddc_0 0 {vdd}
X0 b0_0 b1_0 b2_0 padp_0 padn_0 op_0 on_0 vtt_0 vbn_0 vddc_0 vdd 0 ctle_ac_fe
* code 1 = b2 b1 b0 = 001, CMOS levels through 1 kohm
Vb0_1 bs0_1 0 {vdd}
Rb0_1 bs0_1 b0_1 1k
Vb1_1 bs1_1 0 0
Rb1_1 bs1_1 b1_1 1k
Vb2_1 bs2_1 0 0
Rb2_1 bs2_1 b2_1 1k
Vddc_1 vddc_1 0 {vdd}
X1 b0_1 b1_1 b2_1 padp_1 padn_1 op_1 on_1 vtt_1 vbn_1 vddc_1 vdd 0 ctle_ac_fe
* code 2 = b2 b1 b0 = 010, CMOS levels through 1 kohm
Vb0_2 bs0_2 0 0
Rb0_2 bs0_2 b0_2 1k
Vb1_2 bs1_2 0 {vdd}
Rb1_2 bs1_2 b1_2 1k
Vb2_2 bs2_2 0 0
Rb2_2 bs2_2 b2_2 1k
Vddc_2 vddc_2 0 {vdd}
X2 b0_2 b1_2 b2_2 padp_2 padn_2 op_2 on_2 vtt_2 vbn_2 vddc_2 vdd 0 ctle_ac_fe
* code 3 = b2 b1 b0 = 011, CMOS levels through 1 kohm
Vb0_3 bs0_3 0 {vdd}
Rb0_3 bs0_3 b0_3 1k
Vb1_3 bs1_3 0 {vdd}
Rb1_3 bs1_3 b1_3 1k
Vb2_3 bs2_3 0 0
Rb2_3 bs2_3 b2_3 1k
Vddc_3 vddc_3 0 {vdd}
X3 b0_3 b1_3 b2_3 padp_3 padn_3 op_3 on_3 vtt_3 vbn_3 vddc_3 vdd 0 ctle_ac_fe
* code 4 = b2 b1 b0 = 100, CMOS levels through 1 kohm
Vb0_4 bs0_4 0 0
Rb0_4 bs0_4 b0_4 1k
Vb1_4 bs1_4 0 0
Rb1_4 bs1_4 b1_4 1k
Vb2_4 bs2_4 0 {vdd}
Rb2_4 bs2_4 b2_4 1k
Vddc_4 vddc_4 0 {vdd}
X4 b0_4 b1_4 b2_4 padp_4 padn_4 op_4 on_4 vtt_4 vbn_4 vddc_4 vdd 0 ctle_ac_fe
* code 5 = b2 b1 b0 = 101, CMOS levels through 1 kohm
Vb0_5 bs0_5 0 {vdd}
Rb0_5 bs0_5 b0_5 1k
Vb1_5 bs1_5 0 0
Rb1_5 bs1_5 b1_5 1k
Vb2_5 bs2_5 0 {vdd}
Rb2_5 bs2_5 b2_5 1k
Vddc_5 vddc_5 0 {vdd}
X5 b0_5 b1_5 b2_5 padp_5 padn_5 op_5 on_5 vtt_5 vbn_5 vddc_5 vdd 0 ctle_ac_fe
* code 6 = b2 b1 b0 = 110, CMOS levels through 1 kohm
Vb0_6 bs0_6 0 0
Rb0_6 bs0_6 b0_6 1k
Vb1_6 bs1_6 0 {vdd}
Rb1_6 bs1_6 b1_6 1k
Vb2_6 bs2_6 0 {vdd}
Rb2_6 bs2_6 b2_6 1k
Vddc_6 vddc_6 0 {vdd}
X6 b0_6 b1_6 b2_6 padp_6 padn_6 op_6 on_6 vtt_6 vbn_6 vddc_6 vdd 0 ctle_ac_fe
* code 7 = b2 b1 b0 = 111, CMOS levels through 1 kohm
Vb0_7 bs0_7 0 {vdd}
Rb0_7 bs0_7 b0_7 1k
Vb1_7 bs1_7 0 {vdd}
Rb1_7 bs1_7 b1_7 1k
Vb2_7 bs2_7 0 {vdd}
Rb2_7 bs2_7 b2_7 1k
Vddc_7 vddc_7 0 {vdd}
X7 b0_7 b1_7 b2_7 padp_7 padn_7 op_7 on_7 vtt_7 vbn_7 vddc_7 vdd 0 ctle_ac_fe

.control
op
let output_cm_v = (v(op_0) + v(on_0))/2
let vtt_v = v(vtt_0)
let vbn_v = v(vbn_0)
let ctle_supply_ma = -i(vddc_0)*1e3
set s_cm = "$&output_cm_v"
set s_vtt = "$&vtt_v"
set s_vbn = "$&vbn_v"
set s_idd = "$&ctle_supply_ma"
ac dec 50 1e7 2e10
let h0 = db((v(op_0) - v(on_0))/(v(padp_0) - v(padn_0)))
let h1 = db((v(op_1) - v(on_1))/(v(padp_1) - v(padn_1)))
let h2 = db((v(op_2) - v(on_2))/(v(padp_2) - v(padn_2)))
let h3 = db((v(op_3) - v(on_3))/(v(padp_3) - v(padn_3)))
let h4 = db((v(op_4) - v(on_4))/(v(padp_4) - v(padn_4)))
let h5 = db((v(op_5) - v(on_5))/(v(padp_5) - v(padn_5)))
let h6 = db((v(op_6) - v(on_6))/(v(padp_6) - v(padn_6)))
let h7 = db((v(op_7) - v(on_7))/(v(padp_7) - v(padn_7)))
let fe = db((v(padp_0) - v(padn_0)))
* sentinels: a measure that finds nothing keeps its old value
let gain_10meg_code0_db = 1e99
let gain_5g_code0_db = 1e99
let gain_10meg_code1_db = 1e99
let gain_5g_code1_db = 1e99
let gain_10meg_code2_db = 1e99
let gain_5g_code2_db = 1e99
let gain_10meg_code3_db = 1e99
let gain_5g_code3_db = 1e99
let gain_10meg_code4_db = 1e99
let gain_5g_code4_db = 1e99
let gain_10meg_code5_db = 1e99
let gain_5g_code5_db = 1e99
let gain_10meg_code6_db = 1e99
let gain_5g_code6_db = 1e99
let gain_10meg_code7_db = 1e99
let gain_5g_code7_db = 1e99
let fe_5g_db = 1e99
let fe_10meg_db = 1e99
meas ac gain_10meg_code0_db find h0 at=1e7
meas ac gain_5g_code0_db find h0 at=5e9
meas ac gain_10meg_code1_db find h1 at=1e7
meas ac gain_5g_code1_db find h1 at=5e9
meas ac gain_10meg_code2_db find h2 at=1e7
meas ac gain_5g_code2_db find h2 at=5e9
meas ac gain_10meg_code3_db find h3 at=1e7
meas ac gain_5g_code3_db find h3 at=5e9
meas ac gain_10meg_code4_db find h4 at=1e7
meas ac gain_5g_code4_db find h4 at=5e9
meas ac gain_10meg_code5_db find h5 at=1e7
meas ac gain_5g_code5_db find h5 at=5e9
meas ac gain_10meg_code6_db find h6 at=1e7
meas ac gain_5g_code6_db find h6 at=5e9
meas ac gain_10meg_code7_db find h7 at=1e7
meas ac gain_5g_code7_db find h7 at=5e9
meas ac fe_10meg_db find fe at=1e7
meas ac fe_5g_db find fe at=5e9
let bad = 0
if gain_10meg_code0_db > 1e98
  let bad = 1
end
if gain_5g_code0_db > 1e98
  let bad = 1
end
if gain_10meg_code1_db > 1e98
  let bad = 1
end
if gain_5g_code1_db > 1e98
  let bad = 1
end
if gain_10meg_code2_db > 1e98
  let bad = 1
end
if gain_5g_code2_db > 1e98
  let bad = 1
end
if gain_10meg_code3_db > 1e98
  let bad = 1
end
if gain_5g_code3_db > 1e98
  let bad = 1
end
if gain_10meg_code4_db > 1e98
  let bad = 1
end
if gain_5g_code4_db > 1e98
  let bad = 1
end
if gain_10meg_code5_db > 1e98
  let bad = 1
end
if gain_5g_code5_db > 1e98
  let bad = 1
end
if gain_10meg_code6_db > 1e98
  let bad = 1
end
if gain_5g_code6_db > 1e98
  let bad = 1
end
if gain_10meg_code7_db > 1e98
  let bad = 1
end
if gain_5g_code7_db > 1e98
  let bad = 1
end
if fe_5g_db > 1e98
  let bad = 1
end
if fe_10meg_db > 1e98
  let bad = 1
end
if bad > 0
  echo "ctle_ac: a measure found nothing"
  quit 1
end
let peaking_code0_db = gain_5g_code0_db - gain_10meg_code0_db
let peaking_code1_db = gain_5g_code1_db - gain_10meg_code1_db
let peaking_code2_db = gain_5g_code2_db - gain_10meg_code2_db
let peaking_code3_db = gain_5g_code3_db - gain_10meg_code3_db
let peaking_code4_db = gain_5g_code4_db - gain_10meg_code4_db
let peaking_code5_db = gain_5g_code5_db - gain_10meg_code5_db
let peaking_code6_db = gain_5g_code6_db - gain_10meg_code6_db
let peaking_code7_db = gain_5g_code7_db - gain_10meg_code7_db
let dc_gain_code0_db = gain_10meg_code0_db
let fe_loss_5g_db = fe_10meg_db - fe_5g_db
* monotonic_codes: codes from code 0 whose peaking rises at each step (code 0 counts as 1)
let monotonic_codes = 1
let rising = 1
if peaking_code1_db <= peaking_code0_db
  let rising = 0
end
if rising > 0
  let monotonic_codes = monotonic_codes + 1
end
if peaking_code2_db <= peaking_code1_db
  let rising = 0
end
if rising > 0
  let monotonic_codes = monotonic_codes + 1
end
if peaking_code3_db <= peaking_code2_db
  let rising = 0
end
if rising > 0
  let monotonic_codes = monotonic_codes + 1
end
if peaking_code4_db <= peaking_code3_db
  let rising = 0
end
if rising > 0
  let monotonic_codes = monotonic_codes + 1
end
if peaking_code5_db <= peaking_code4_db
  let rising = 0
end
if rising > 0
  let monotonic_codes = monotonic_codes + 1
end
if peaking_code6_db <= peaking_code5_db
  let rising = 0
end
if rising > 0
  let monotonic_codes = monotonic_codes + 1
end
if peaking_code7_db <= peaking_code6_db
  let rising = 0
end
if rising > 0
  let monotonic_codes = monotonic_codes + 1
end
echo "peaking_code0_db = $&peaking_code0_db"
echo "peaking_code1_db = $&peaking_code1_db"
echo "peaking_code2_db = $&peaking_code2_db"
echo "peaking_code3_db = $&peaking_code3_db"
echo "peaking_code4_db = $&peaking_code4_db"
echo "peaking_code5_db = $&peaking_code5_db"
echo "peaking_code6_db = $&peaking_code6_db"
echo "peaking_code7_db = $&peaking_code7_db"
echo "dc_gain_code0_db = $&dc_gain_code0_db"
echo "monotonic_codes = $&monotonic_codes"
echo "fe_loss_5g_db = $&fe_loss_5g_db"
echo "output_cm_v = $s_cm"
echo "vtt_v = $s_vtt"
echo "vbn_v = $s_vbn"
echo "ctle_supply_ma = $s_idd"
quit 0
.endc
.end
