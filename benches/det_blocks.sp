NOTAR detector blocks: band_filter ac, rectifier, integrator and det_cmp transients, each through a real source impedance
* What it tests: the four blocks of the band-energy detector, one analysis each, and prints the
*   figures that the C++ model reads (docs/interfaces.md, "Boost detector"; names as the model's
*   parameter file):
*   bf_hp_corner_hz, bf_hp_gain, bf_lp_corner_hz, bf_lp_gain  band_filter ac, first-order fits
*   rect_k_v_per_v2, rect_out0_v    rectifier: out - out0 = k <(inp - inn)^2>, a 1 GHz tone
*   int_gain_per_s, int_tau_s       integrator: d(outp - outn)/dt = gain (inp - inn) - (outp - outn)/tau
*   int_offset_v                    integrator offset, referred to its input
*   cmp_offset_v                    det_cmp offset, referred to its input
*   and, for the interfaces: rect_k_5g_v_per_v2 (the same k from a 5 GHz tone), rect_k_ratio_5g_1g,
*   det_supply_ua (the band filter's two rectifiers and integrator from their own supply source), vbn_v.
* How it is run: through the sign-off command (bench det_blocks), which writes the corner header
*   (models, .temp, vdd, res_scale, cap_scale, cwire) and includes the cells rx_bias, band_filter,
*   rectifier, integrator and det_cmp ahead of this body: make sim BENCH=det_blocks CORNER=ss.
*   One ac (band_filter) and one transient (the rest) over the copies below.
* Sources and loads (each block through the impedance that drives it in the lane, into its next stage):
*   band_filter: 490 ohm a side (the CTLE's output resistance) at the CTLE's output common mode,
*     loaded by the two rectifiers (HP and LP) as in rx_lane.
*   rectifier: a differential tone through 10 kohm a side (the high band's source resistance) at
*     the CTLE's output common mode; loaded by an integrator input (rst held high).
*   integrator: driven by two rectifiers (their 50 kohm outputs), one of them with a DC
*     difference on its input so that inp - inn is a few mV; loaded by det_cmp (ck low).
*   det_cmp: a slow differential ramp through 50 kohm a side with 200 fF to vss a side (the
*     integrator's output), up in one copy and down in the other, clocked at 2 GHz through
*     50 ohm with 15 ps edges; q loaded by 1 fF (a register pin).
* How the figures are taken:
*   band filter: |H|^2 of a first-order high-pass obeys 1/|H|^2 = (1 + fc^2/f^2)/g^2, so two
*     frequencies (1 and 10 GHz) give g and fc; for the low-pass 1/|H|^2 = (1 + f^2/fc^2)/g^2
*     (30 MHz and 1 GHz). H is the output difference over the difference at the block's inputs.
*   rectifier: mean of out over 4..8 ns with the tone against the copy with none; <vd^2> is the
*     mean square of the difference at the rectifier's own pins over the same window.
*   integrator: rst falls at 1 ns; the output difference d at 1 + T and 1 + 2T (T = 4 ns) of the
*     driven copy, less that of the undriven copy, gives exp(-T/tau) = d2/d1 - 1 and the gain;
*     the undriven copy's difference at 1 + 2T over gain x tau x (1 - exp(-2T/tau)) is the offset.
*   det_cmp: the pin difference at each ck rise; the switching point of each ramp is the mean of
*     the last difference decided 0 and the first decided 1 (up) or the reverse (down); the
*     offset is the mean of the two (hysteresis from the last decision cancels).
* What passes: no row names this bench; it fails (exit 1) if any figure cannot be taken.

Vdd vdd 0 {vdd}
Vdet vdd vddd 0
Iref vdd iref dc 20u
Riref vdd iref 1meg
Xbias iref vbn vtt vdd 0 rx_bias
.param vcm = {vdd - 0.152*res_scale}

* ---- band_filter ac: 490 ohm a side from a 1 V differential ac source
Vbfp sbfp 0 dc {vcm} ac 0.5
Vbfn sbfn 0 dc {vcm} ac 0.5 180
Rbfp sbfp bfip 490
Rbfn sbfn bfin 490
Xbf bfip bfin hpp hpn lpp lpn 0 band_filter
Xbfrh hpp hpn bfrh vbn vddd 0 rectifier
Xbfrl lpp lpn bfrl vbn vddd 0 rectifier
Xbfint bfrl bfrh bfop bfon bfrst vbn vddd 0 integrator
Rbfrst bfrst_s bfrst 1k
Vbfrst bfrst_s 0 {vdd}

* ---- rectifier: 1 GHz and 5 GHz tones, 50 mV amplitude differential, and none; 10 kohm a side
Vr1p sr1p 0 dc {vcm} sin({vcm} 0.025 1e9)
Vr1n sr1n 0 dc {vcm} sin({vcm} -0.025 1e9)
Rr1p sr1p r1p 10k
Rr1n sr1n r1n 10k
Xr1 r1p r1n r1o vbn vdd 0 rectifier
Vr5p sr5p 0 dc {vcm} sin({vcm} 0.025 5e9)
Vr5n sr5n 0 dc {vcm} sin({vcm} -0.025 5e9)
Rr5p sr5p r5p 10k
Rr5n sr5n r5n 10k
Xr5 r5p r5n r5o vbn vdd 0 rectifier
Vr0 sr0 0 {vcm}
Rr0p sr0 r0p 10k
Rr0n sr0 r0n 10k
Xr0 r0p r0n r0o vbn vdd 0 rectifier
* loads: integrator inputs, held in clear
Xri1 r1o r0o ri1p ri1n rrst vbn vdd 0 integrator
Xri5 r5o r0o ri5p ri5n rrst vbn vdd 0 integrator
Rrrst rrst_s rrst 1k
Vrrst rrst_s 0 {vdd}

* ---- integrator: driven copy (low-band rectifier with 24 mV DC across its input) and undriven copy
Vid sid 0 {vcm}
Vidp sidp 0 {vcm + 0.012}
Vidn sidn 0 {vcm - 0.012}
Rid1p sidp id1p 10k
Rid1n sidn id1n 10k
Rid2p sid id2p 10k
Rid2n sid id2n 10k
Xidl id1p id1n idl vbn vdd 0 rectifier
Xidh id2p id2n idh vbn vdd 0 rectifier
Xint idl idh iop ion irst vbn vdd 0 integrator
Rio1p sid io1p 10k
Rio1n sid io1n 10k
Rio2p sid io2p 10k
Rio2n sid io2n 10k
Xiol io1p io1n iol vbn vdd 0 rectifier
Xioh io2p io2n ioh vbn vdd 0 rectifier
Xint0 iol ioh i0p i0n irst vbn vdd 0 integrator
* rst: high to 1 ns, then low (CMOS through 1 kohm, 15 ps edges)
Virst irst_s 0 PWL(0 {vdd} 0.9875n {vdd} 1.0125n 0)
Rirst irst_s irst 1k
* loads: det_cmp with ck low through 50 ohm
Rick ick 0 50
Xic iop ion ick icq icqb vdd 0 det_cmp
Xic0 i0p i0n ick ic0q ic0qb vdd 0 det_cmp

* ---- det_cmp: ramps of -2 mV to +6 mV (up) and +2 to -6 mV (down) over 16 ns, CM vdd - 0.25 V,
* through 50 kohm with 200 fF a side (the pins lag the sources by about 10 ns, so the sources
* cross zero early); ck 2 GHz, 0..vdd, 25 ps ramps (15 ps 20-80 %), behind 50 ohm
.param ccm = {vdd - 0.25*res_scale}
Vcup_p scup_p 0 PWL(0 {ccm - 0.001} 16n {ccm + 0.003})
Vcup_n scup_n 0 PWL(0 {ccm + 0.001} 16n {ccm - 0.003})
Rcup_p scup_p cup_p 50k
Rcup_n scup_n cup_n 50k
Ccup_p cup_p 0 {200f*cap_scale}
Ccup_n cup_n 0 {200f*cap_scale}
Xcup cup_p cup_n cck cupq cupqb vdd 0 det_cmp
Ccupq cupq 0 1f
Vcdn_p scdn_p 0 PWL(0 {ccm + 0.001} 16n {ccm - 0.003})
Vcdn_n scdn_n 0 PWL(0 {ccm - 0.001} 16n {ccm + 0.003})
Rcdn_p scdn_p cdn_p 50k
Rcdn_n scdn_n cdn_n 50k
Ccdn_p cdn_p 0 {200f*cap_scale}
Ccdn_n cdn_n 0 {200f*cap_scale}
Xcdn cdn_p cdn_n cck cdnq cdnqb vdd 0 det_cmp
Ccdnq cdnq 0 1f
Vcck scck 0 PULSE(0 {vdd} 0.2375n 25p 25p 225p 0.5n)
Rcck scck cck 50

.control
op
let vbn_v = v(vbn)
let det_supply_ua = i(vdet)*1e6
set s_vbn = "$&vbn_v"
set s_idd = "$&det_supply_ua"
ac dec 40 1e7 4e10
let hh = mag((v(hpp) - v(hpn))/(v(bfip) - v(bfin)))
let hl = mag((v(lpp) - v(lpn))/(v(bfip) - v(bfin)))
let hh1 = 1e99
let hh10 = 1e99
let hl30m = 1e99
let hl1 = 1e99
meas ac hh1 find hh at=1e9
meas ac hh10 find hh at=1e10
meas ac hl30m find hl at=3e7
meas ac hl1 find hl at=1e9
if (hh1 > 1e98) | (hh10 > 1e98) | (hl30m > 1e98) | (hl1 > 1e98)
  echo "det_blocks: a band_filter measure found nothing"
  quit 1
end
let ah = (1/hh1^2 - 1/hh10^2)/(1/1e18 - 1/1e20)
let ig2 = 1/hh10^2 - ah/1e20
let bf_hp_gain = 1/sqrt(ig2)
let bf_hp_corner_hz = sqrt(ah/ig2)
let bl = (1/hl1^2 - 1/hl30m^2)/(1e18 - 9e14)
let jg2 = 1/hl30m^2 - bl*9e14
let bf_lp_gain = 1/sqrt(jg2)
let bf_lp_corner_hz = sqrt(1/(bl*jg2))
set s_hpg = "$&bf_hp_gain"
set s_hpf = "$&bf_hp_corner_hz"
set s_lpg = "$&bf_lp_gain"
set s_lpf = "$&bf_lp_corner_hz"
tran 1p 21n 0 2p
* rectifier
let d1 = (v(r1p) - v(r1n))^2
let d5 = (v(r5p) - v(r5n))^2
let vr1 = v(r1o)
let vr5 = v(r5o)
let vr0 = v(r0o)
let ms1 = 1e99
let ms5 = 1e99
let o1 = 1e99
let o5 = 1e99
let o0 = 1e99
meas tran ms1 avg d1 from=4n to=8n
meas tran ms5 avg d5 from=4n to=8n
meas tran o1 avg vr1 from=4n to=8n
meas tran o5 avg vr5 from=4n to=8n
meas tran o0 avg vr0 from=4n to=8n
* integrator
let dio = v(iop) - v(ion)
let di0 = v(i0p) - v(i0n)
let din = v(idl) - v(idh)
let a1 = 1e99
let a2 = 1e99
let z1 = 1e99
let z2 = 1e99
let vin = 1e99
meas tran a1 find dio at=5n
meas tran a2 find dio at=9n
meas tran z1 find di0 at=5n
meas tran z2 find di0 at=9n
meas tran vin avg din from=1n to=9n
if (ms1 > 1e98) | (ms5 > 1e98) | (o1 > 1e98) | (o5 > 1e98) | (o0 > 1e98)
  echo "det_blocks: a rectifier measure found nothing"
  quit 1
end
if (a1 > 1e98) | (a2 > 1e98) | (z1 > 1e98) | (z2 > 1e98) | (vin > 1e98)
  echo "det_blocks: an integrator measure found nothing"
  quit 1
end
let rect_k_v_per_v2 = (o1 - o0)/ms1
let rect_k_5g_v_per_v2 = (o5 - o0)/ms5
let rect_k_ratio_5g_1g = rect_k_5g_v_per_v2/rect_k_v_per_v2
let rect_out0_v = o0
let e1 = a1 - z1
let e2 = a2 - z2
let rr = e2/e1 - 1
if (rr <= 0) | (rr >= 1) | (vin = 0)
  echo "det_blocks: integrator response is not a leaky integration (d2/d1 - 1 = $&rr)"
  quit 1
end
let int_tau_s = -4e-9/ln(rr)
let int_gain_per_s = e1/(vin*int_tau_s*(1 - rr))
let int_offset_v = z2/(int_gain_per_s*int_tau_s*(1 - rr^2))
let int_input_mv = vin*1e3
set s_rect_k_v_per_v2 = "$&rect_k_v_per_v2"
set s_rect_k_5g_v_per_v2 = "$&rect_k_5g_v_per_v2"
set s_rect_k_ratio_5g_1g = "$&rect_k_ratio_5g_1g"
set s_rect_out0_v = "$&rect_out0_v"
set s_int_gain_per_s = "$&int_gain_per_s"
set s_int_tau_s = "$&int_tau_s"
set s_int_offset_v = "$&int_offset_v"
set s_int_input_mv = "$&int_input_mv"
* det_cmp: the pin difference at each ck rise (ck at the bench source crosses vdd/2 at
* 0.25 ns + k x 0.5 ns) and q 0.3 ns later, read on a uniform 1 ps grid (linearize) so no measure repeats in the loop
let cu = v(cup_p) - v(cup_n)
let cd = v(cdn_p) - v(cdn_n)
let qu = v(cupq)
let qd = v(cdnq)
let vddv = v(vdd)
linearize cu cd qu qd vddv
let vhalf = mean(vddv)/2
let up_sw = 1e99
let dn_sw = 1e99
let k = 4
let uprev = 0
let dprev = 0
let qu_prev = 0
let qd_prev = 1
let nup = 0
let ndn = 0
while k < 41
  let icx = floor((k*0.5e-9 + 0.25e-9)/1e-12 + 0.5)
  let iq = floor((k*0.5e-9 + 0.55e-9)/1e-12 + 0.5)
  let ucur = cu[icx]
  let dcur = cd[icx]
  let qub = qu[iq] gt vhalf
  let qdb = qd[iq] gt vhalf
  if up_sw > 1e98
    if qub > qu_prev
      let up_sw = (ucur + uprev)/2
    end
  end
  if dn_sw > 1e98
    if qdb < qd_prev
      let dn_sw = (dcur + dprev)/2
    end
  end
  let nup = nup + qub
  let ndn = ndn + qdb
  let qu_prev = qub
  let qd_prev = qdb
  let uprev = ucur
  let dprev = dcur
  let k = k + 1
end
if (up_sw > 1e98) | (dn_sw > 1e98)
  echo "det_blocks: det_cmp did not switch over its ramp"
  quit 1
end
let cmp_offset_v = (up_sw + dn_sw)/2
let cmp_hysteresis_v = up_sw - dn_sw
echo "bf_hp_corner_hz = $s_hpf"
echo "bf_hp_gain = $s_hpg"
echo "bf_lp_corner_hz = $s_lpf"
echo "bf_lp_gain = $s_lpg"
echo "rect_k_v_per_v2 = $s_rect_k_v_per_v2"
echo "rect_k_5g_v_per_v2 = $s_rect_k_5g_v_per_v2"
echo "rect_k_ratio_5g_1g = $s_rect_k_ratio_5g_1g"
echo "rect_out0_v = $s_rect_out0_v"
echo "int_gain_per_s = $s_int_gain_per_s"
echo "int_tau_s = $s_int_tau_s"
echo "int_offset_v = $s_int_offset_v"
echo "int_input_mv = $s_int_input_mv"
echo "cmp_offset_v = $&cmp_offset_v"
echo "cmp_hysteresis_v = $&cmp_hysteresis_v"
echo "det_supply_ua = $s_idd"
echo "vbn_v = $s_vbn"
quit 0
.endc
.end
