slicer_dc -- threshold law, offset, clock-to-q, kickback and currents of slicer + thr_dac
@GENERATED@
* What it tests: one slicer with its thr_dac, biased from a diode-connected nmos_lvt nfin=4 fed with
*   20 uA (as rx_bias gives vbn). For DAC codes 0, 32, 63, 64, 96, 127 the differential input is
*   ramped slowly (0.4 mV a 10 GHz cycle, +-32 mV around the nominal threshold (2k - 127) mV) and the
*   input at the clock edge whose decision first flips q is the threshold. Then, at code 64, the
*   input toggles +-5 mV around the nominal threshold (+1 mV) every cycle: clock-to-q, decision
*   errors, kickback and the slicer's supply current at full activity.
* How it is run: as a sign-off bench with the cells slicer and thr_dac (the corner header with
*   models, .temp, vdd, res_scale, cap_scale and cwire, then the two cell files, are put in front
*   of this deck), at tt, ss (100 C) and ff (0 C). About 5 CPU minutes a corner.
* Layout of the run: segment i (codes 0, 32, 63, 64, 96, 127) starts at 1 + 17 i ns: code bits and
*   input step at the start, 1 ns to settle, then a 16 ns ramp; the toggle segment starts at 103 ns.
* What passes (targets from "NOTAR: levels and timing between blocks", data path levels):
*   thresholds within +-10 % of the 254 mV span of (2k - 127) mV at tt (threshold_err_max_pct_span <= 10); offset_mv small;
*   dac_step_mv and dac_reach_mv: the DAC's own law (2 mV and 127 mV x vdd / 0.7 V);
*   dac_settle_err_mv: the largest distance of thp - thn from its final value 400 ps (4 decisions)
*   after each code step of the ramps (0 -> 32 -> 63 -> 64 -> 96 -> 127; 63 -> 64 toggles every bit);
*   toggle_errors = 0 (5 mV overdrive resolved every cycle); reset_level_v near vdd (full
*   precharge in the low half); dac_cm_v within 30 mV of vdd - 0.15 V;
*   slicer_supply_ua * vdd <= 0.25 mW, dac_supply_ua * vdd <= 0.3 mW.
* The deck exits non-zero (quit) when a measure finds nothing or q does not flip inside a ramp.
* Sources: the clock is a 0..vdd pulse with 15 ps edges behind 50 ohm into an inverter pair sized
*   like a clock buffer; the inputs come from ideal sources through 300 ohm a side (the CTLE's
*   load resistance); code bits through 1 kohm with 20 ps edges; q and qb each carry 2 fF (two flop
*   D pins and wire of the demux).
.param cm = {vdd - 0.15}
Vdd  vdd  vss {vdd}
Vss  vss  0   0
* supply ammeters (0 V) per block
Vsl  vdd  vdd_sl  0
Vda  vdd  vdd_da  0
Vcb  vdd  vdd_cb  0
* bias: 20 uA bench reference with 1 Mohm across it into the vbn diode (as in rx_bias)
Iref vdd  vbn 20u
Rref vdd  vbn 1meg
Nbias vbn vbn vss vss nmos_lvt l=20n nfin=4
Cw_vbn vbn vss {cwire}
* clock: 10 GHz bench source behind 50 ohm, inverter pair (4/3 fins, then 12/9 fins) to ck
Vck  ckx  vss pulse(0 {vdd} 0 15p 15p 35p 100p)
Rck  ckx  ck0 50
Ncb1p ck1 ck0 vdd_cb vdd pmos_slvt l=20n nfin=4
Ncb1n ck1 ck0 vss    vss nmos_slvt l=20n nfin=3
Ncb2p ck  ck1 vdd_cb vdd pmos_slvt l=20n nfin=12
Ncb2n ck  ck1 vss    vss nmos_slvt l=20n nfin=9
Cw_ck0 ck0 vss {cwire}
Cw_ck1 ck1 vss {cwire}
Cw_ck  ck  vss {cwire}
* inputs: common mode vdd - 0.15 V, differential ramp / toggle, 300 ohm a side
Vcm  cmx  vss {cm}
Vip  ipx  cmx pwl(@DP@)
Vin  inx  cmx pwl(@DN@)
Rip  ipx  inp 300
Rin  inx  inn 300
* code bits
@BITS@
* device under test
Xdac d0 d1 d2 d3 d4 d5 d6 thp thn vbn vdd_da vss thr_dac
Xsl  inp inn thp thn ck q qb vdd_sl vss slicer
* next stage: two flop D pins and wire on each output
Cq   q   vss 2f
Cqb  qb  vss 2f
.tran 1p @TEND@
.options method=gear
.control
run
let vh = v(vdd)[0]/2
let tper = 100p
let rampstep = @RAMPSTEP@
let tck1 = -1
meas tran tck1 when v(ck)=$&vh rise=2
if tck1 < 0
  echo "ERROR: no clock edge at the slicer"
  quit 2
end
let tck0 = tck1
let vdif = v(inp) - v(inn)
let vthr = v(thp) - v(thn)
@MEAS@
* threshold line: least-squares slope over codes 0, 32, 64, 96, 127 (mean code 63.8)
let sxx = (0-63.8)^2 + (32-63.8)^2 + (64-63.8)^2 + (96-63.8)^2 + (127-63.8)^2
let tmean = (threshold_code0_mv + threshold_code32_mv + threshold_code64_mv + threshold_code96_mv + threshold_code127_mv)/5
let sxy = (0-63.8)*(threshold_code0_mv-tmean) + (32-63.8)*(threshold_code32_mv-tmean) + (64-63.8)*(threshold_code64_mv-tmean) + (96-63.8)*(threshold_code96_mv-tmean) + (127-63.8)*(threshold_code127_mv-tmean)
let threshold_step_mv = sxy/sxx
echo "threshold_step_mv = $&threshold_step_mv"
let offset_mv = (threshold_code63_mv + threshold_code64_mv)/2
echo "offset_mv = $&offset_mv"
* the DAC's own law, from thp - thn: step between the end codes, its value at midscale, and the
* step per volt of supply (the law is a supply ratio: step = dac_step_mv_per_v x vdd)
let dac_step_mv = (dac_code127_mv - dac_code0_mv)/127
echo "dac_step_mv = $&dac_step_mv"
let dac_offset_mv = (dac_code63_mv + dac_code64_mv)/2
echo "dac_offset_mv = $&dac_offset_mv"
let dac_step_mv_per_v = dac_step_mv/v(vdd)[0]
echo "dac_step_mv_per_v = $&dac_step_mv_per_v"
let dac_reach_mv = (dac_code127_mv - dac_code0_mv)/2
echo "dac_reach_mv = $&dac_reach_mv"
@SETTLE@
let e0 = abs(threshold_code0_mv + 127)
let e1 = abs(threshold_code32_mv + 63)
let e2 = abs(threshold_code64_mv - 1)
let e3 = abs(threshold_code96_mv - 65)
let e4 = abs(threshold_code127_mv - 127)
let emax = e0
if e1 > emax
  let emax = e1
end
if e2 > emax
  let emax = e2
end
if e3 > emax
  let emax = e3
end
if e4 > emax
  let emax = e4
end
let threshold_err_max_pct_span = 100*emax/254
echo "threshold_err_max_pct_span = $&threshold_err_max_pct_span"
* toggle segment (code 64): decisions, clock-to-q at 5 mV overdrive, kickback, currents
let nerr = 0
let n = 0
while n < 20
  let tchk = @TOGS@e-9 + 0.1e-9 + n*100e-12 + 90e-12
  let qv = -1
  meas tran qv find v(q) at=$&tchk
  if qv < -0.5
    echo "ERROR: q not found in the toggle segment"
    quit 2
  end
  let qwant = 1 - (n - 2*floor(n/2))
  if (qwant > 0.5) and (qv < vh)
    let nerr = nerr + 1
  end
  if (qwant < 0.5) and (qv > vh)
    let nerr = nerr + 1
  end
  let n = n + 1
end
let toggle_errors = nerr
echo "toggle_errors = $&toggle_errors"
let tr0 = @TOGS@e-9 + 0.1e-9 + 10*100e-12 - 30e-12
let tf0 = tr0 + 100e-12
let dcq_r = -1
let dcq_f = -1
meas tran dcq_r trig v(ck) val=$&vh rise=1 td=$&tr0 targ v(q) val=$&vh rise=1 td=$&tr0
meas tran dcq_f trig v(ck) val=$&vh rise=1 td=$&tf0 targ v(q) val=$&vh fall=1 td=$&tf0
if (dcq_r < 0) or (dcq_f < 0) or (dcq_r > 100e-12) or (dcq_f > 100e-12)
  echo "ERROR: clock-to-q not found"
  quit 2
end
* reset: both StrongARM outputs back at vdd when ck rises (full precharge in the low half)
let tckr = -1
meas tran tckr when v(ck)=$&vh rise=1 td=$&tr0
let xpr = -1
let xmr = -1
meas tran xpr find v(xsl.xp) at=$&tckr
meas tran xmr find v(xsl.xm) at=$&tckr
if (tckr < 0) or (xpr < 0) or (xmr < 0)
  echo "ERROR: reset level not found"
  quit 2
end
let reset_level_v = xpr
if xmr < reset_level_v
  let reset_level_v = xmr
end
echo "reset_level_v = $&reset_level_v"
let clk_to_q_rise_ps = 1e12*dcq_r
let clk_to_q_fall_ps = 1e12*dcq_f
let clk_to_q_ps = clk_to_q_rise_ps
if clk_to_q_fall_ps > clk_to_q_ps
  let clk_to_q_ps = clk_to_q_fall_ps
end
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "clk_to_q_rise_ps = $&clk_to_q_rise_ps"
echo "clk_to_q_fall_ps = $&clk_to_q_fall_ps"
let kp = v(inp) - v(ipx)
let kd = v(inp) - v(inn) - v(ipx) + v(inx)
let kt = v(thp) - v(thn)
meas tran kpmax max kp from=@TOGS@n to=@TOGE@n
meas tran kpmin min kp from=@TOGS@n to=@TOGE@n
meas tran kdmax max kd from=@TOGS@n to=@TOGE@n
meas tran kdmin min kd from=@TOGS@n to=@TOGE@n
meas tran ktmax max kt from=@TOGS@n to=@TOGE@n
meas tran ktmin min kt from=@TOGS@n to=@TOGE@n
let kickback_mv = 1000*(kpmax - kpmin)
let kickback_diff_mv = 1000*(kdmax - kdmin)
let dac_kick_mv = 1000*(ktmax - ktmin)
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "dac_kick_mv = $&dac_kick_mv"
let isl = i(Vsl)
let ida = i(Vda)
meas tran isl_tog avg isl from=@TOGS@n to=@TOGE@n
meas tran ida_tog avg ida from=@TOGS@n to=@TOGE@n
let slicer_supply_ua = 1e6*isl_tog
let dac_supply_ua = 1e6*ida_tog
echo "slicer_supply_ua = $&slicer_supply_ua"
echo "dac_supply_ua = $&dac_supply_ua"
let slicer_power_uw = slicer_supply_ua*v(vdd)[0]
let dac_power_uw = dac_supply_ua*v(vdd)[0]
echo "slicer_power_uw = $&slicer_power_uw"
echo "dac_power_uw = $&dac_power_uw"
let dcm = (v(thp) + v(thn))/2
meas tran dac_cm avg dcm from=@TOGS@n to=@TOGE@n
let dac_cm_v = dac_cm
let dac_cm_err_mv = 1000*(dac_cm - v(vdd)[0] + 0.15)
echo "dac_cm_v = $&dac_cm_v"
echo "dac_cm_err_mv = $&dac_cm_err_mv"
.endc
.end
