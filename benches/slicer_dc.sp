slicer_dc -- threshold law, offset, clock-to-q, kickback and currents of slicer + thr_dac
* What it tests: one slicer with its thr_dac, biased from a diode-connected nmos_lvt nfin=4 fed with
*   20 uA (as rx_bias gives vbn). For DAC codes 0, 32, 63, 64, 96, 127 the differential input is
*   ramped slowly (0.4 mV a 10 GHz cycle, +-32 mV around the nominal threshold (2k - 127) mV) and the
*   input at the clock edge whose decision first flips q is the threshold. Then, at code 64, the
*   input toggles +-5 mV around the nominal threshold (+1 mV) every cycle: clock-to-q, decision
*   errors, kickback and the slicer's supply current at full activity.
* How it is run: as a signoff-style deck (title, corner header, cells slicer.sp and thr_dac.sp
*   included by the runner), e.g. run_deck.sh CORNER slicer_dc.sp circuits/slicer.sp circuits/thr_dac.sp
*   at tt, ss (100 C) and ff (0 C).
* What passes (targets of the slicer section of the interfaces page): thresholds within +-10 % of
*   the 254 mV span of (2k - 127) mV at tt (threshold_err_max_pct_span <= 10); offset_mv small;
*   toggle_errors = 0 (5 mV overdrive resolved every cycle); dac_cm_v within 30 mV of vdd - 0.15 V;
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
Vip  ipx  cmx pwl(0.0000n -0.07950 2.0000n -0.07950 18.0000n -0.04750 18.0200n -0.04750 19.0000n -0.04750 35.0000n
+ -0.01550 35.0200n -0.01650 36.0000n -0.01650 52.0000n 0.01550 52.0200n -0.01550 53.0000n -0.01550
+ 69.0000n 0.01650 69.0200n 0.01650 70.0000n 0.01650 86.0000n 0.04850 86.0200n 0.04750 87.0000n
+ 0.04750 103.0000n 0.07950 103.0200n -0.00200 103.5500n -0.00200 103.5650n 0.00300 103.6500n 0.00300
+ 103.6650n -0.00200 103.7500n -0.00200 103.7650n 0.00300 103.8500n 0.00300 103.8650n -0.00200
+ 103.9500n -0.00200 103.9650n 0.00300 104.0500n 0.00300 104.0650n -0.00200 104.1500n -0.00200
+ 104.1650n 0.00300 104.2500n 0.00300 104.2650n -0.00200 104.3500n -0.00200 104.3650n 0.00300
+ 104.4500n 0.00300 104.4650n -0.00200 104.5500n -0.00200 104.5650n 0.00300 104.6500n 0.00300
+ 104.6650n -0.00200 104.7500n -0.00200 104.7650n 0.00300 104.8500n 0.00300 104.8650n -0.00200
+ 104.9500n -0.00200 104.9650n 0.00300 105.0500n 0.00300 105.0650n -0.00200 105.1500n -0.00200
+ 105.1650n 0.00300 105.2500n 0.00300 105.2650n -0.00200 105.3500n -0.00200 105.3650n 0.00300
+ 105.4500n 0.00300 105.4650n -0.00200)
Vin  inx  cmx pwl(0.0000n 0.07950 2.0000n 0.07950 18.0000n 0.04750 18.0200n 0.04750 19.0000n 0.04750 35.0000n 0.01550
+ 35.0200n 0.01650 36.0000n 0.01650 52.0000n -0.01550 52.0200n 0.01550 53.0000n 0.01550 69.0000n
+ -0.01650 69.0200n -0.01650 70.0000n -0.01650 86.0000n -0.04850 86.0200n -0.04750 87.0000n -0.04750
+ 103.0000n -0.07950 103.0200n 0.00200 103.5500n 0.00200 103.5650n -0.00300 103.6500n -0.00300
+ 103.6650n 0.00200 103.7500n 0.00200 103.7650n -0.00300 103.8500n -0.00300 103.8650n 0.00200
+ 103.9500n 0.00200 103.9650n -0.00300 104.0500n -0.00300 104.0650n 0.00200 104.1500n 0.00200
+ 104.1650n -0.00300 104.2500n -0.00300 104.2650n 0.00200 104.3500n 0.00200 104.3650n -0.00300
+ 104.4500n -0.00300 104.4650n 0.00200 104.5500n 0.00200 104.5650n -0.00300 104.6500n -0.00300
+ 104.6650n 0.00200 104.7500n 0.00200 104.7650n -0.00300 104.8500n -0.00300 104.8650n 0.00200
+ 104.9500n 0.00200 104.9650n -0.00300 105.0500n -0.00300 105.0650n 0.00200 105.1500n 0.00200
+ 105.1650n -0.00300 105.2500n -0.00300 105.2650n 0.00200 105.3500n 0.00200 105.3650n -0.00300
+ 105.4500n -0.00300 105.4650n 0.00200)
Rip  ipx  inp 300
Rin  inx  inn 300
* code bits
Vd0 dx0 vss pwl(0.0000n 0 18.0000n 0 18.0200n 0 35.0000n 0 35.0200n {vdd} 52.0000n {vdd} 52.0200n 0 69.0000n 0
+ 69.0200n 0 86.0000n 0 86.0200n {vdd} 103.0000n {vdd} 103.0200n 0)
Rd0 dx0 d0 1k
Vd1 dx1 vss pwl(0.0000n 0 18.0000n 0 18.0200n 0 35.0000n 0 35.0200n {vdd} 52.0000n {vdd} 52.0200n 0 69.0000n 0
+ 69.0200n 0 86.0000n 0 86.0200n {vdd} 103.0000n {vdd} 103.0200n 0)
Rd1 dx1 d1 1k
Vd2 dx2 vss pwl(0.0000n 0 18.0000n 0 18.0200n 0 35.0000n 0 35.0200n {vdd} 52.0000n {vdd} 52.0200n 0 69.0000n 0
+ 69.0200n 0 86.0000n 0 86.0200n {vdd} 103.0000n {vdd} 103.0200n 0)
Rd2 dx2 d2 1k
Vd3 dx3 vss pwl(0.0000n 0 18.0000n 0 18.0200n 0 35.0000n 0 35.0200n {vdd} 52.0000n {vdd} 52.0200n 0 69.0000n 0
+ 69.0200n 0 86.0000n 0 86.0200n {vdd} 103.0000n {vdd} 103.0200n 0)
Rd3 dx3 d3 1k
Vd4 dx4 vss pwl(0.0000n 0 18.0000n 0 18.0200n 0 35.0000n 0 35.0200n {vdd} 52.0000n {vdd} 52.0200n 0 69.0000n 0
+ 69.0200n 0 86.0000n 0 86.0200n {vdd} 103.0000n {vdd} 103.0200n 0)
Rd4 dx4 d4 1k
Vd5 dx5 vss pwl(0.0000n 0 18.0000n 0 18.0200n {vdd} 35.0000n {vdd} 35.0200n {vdd} 52.0000n {vdd} 52.0200n 0 69.0000n
+ 0 69.0200n {vdd} 86.0000n {vdd} 86.0200n {vdd} 103.0000n {vdd} 103.0200n 0)
Rd5 dx5 d5 1k
Vd6 dx6 vss pwl(0.0000n 0 18.0000n 0 18.0200n 0 35.0000n 0 35.0200n 0 52.0000n 0 52.0200n {vdd} 69.0000n {vdd}
+ 69.0200n {vdd} 86.0000n {vdd} 86.0200n {vdd} 103.0000n {vdd} 103.0200n {vdd})
Rd6 dx6 d6 1k
* device under test
Xdac d0 d1 d2 d3 d4 d5 d6 thp thn vbn vdd_da vss thr_dac
Xsl  inp inn thp thn ck q qb vdd_sl vss slicer
* next stage: two flop D pins and wire on each output
Cq   q   vss 2f
Cqb  qb  vss 2f
.tran 1p 105.750n
.options method=gear
.control
run
let vh = v(vdd)[0]/2
let tper = 100p
let rampstep = 0.4000
let tck1 = -1
meas tran tck1 when v(ck)=$&vh rise=2
if tck1 < 0
  echo "ERROR: no clock edge at the slicer"
  quit 2
end
let tck0 = tck1
let vdif = v(inp) - v(inn)
let vthr = v(thp) - v(thn)
let tq0 = -1
meas tran tq0 when v(q)=$&vh rise=1 td=1.900n
meas tran ql0 find v(q) at=1.900n
if (tq0 < 0) or (tq0 > 18.000e-9) or (ql0 > vh)
  echo "ERROR: no q flip inside the ramp of code 0"
  quit 2
end
let ts0 = tck0 + tper*floor((tq0 - tck0)/tper)
let vf0 = 1e3
let vt0 = 1e3
meas tran vf0 find vdif at=$&ts0
meas tran vt0 find vthr at=$&ts0
if (vf0 > 100) or (vt0 > 100)
  echo "ERROR: input or DAC level not found at code 0"
  quit 2
end
let threshold_code0_mv = 1000*vf0 - 0.5*rampstep
let dac_code0_mv = 1000*vt0
echo "dac_code0_mv = $&dac_code0_mv"
echo "threshold_code0_mv = $&threshold_code0_mv"
let tq32 = -1
meas tran tq32 when v(q)=$&vh rise=1 td=18.900n
meas tran ql32 find v(q) at=18.900n
if (tq32 < 0) or (tq32 > 35.000e-9) or (ql32 > vh)
  echo "ERROR: no q flip inside the ramp of code 32"
  quit 2
end
let ts32 = tck0 + tper*floor((tq32 - tck0)/tper)
let vf32 = 1e3
let vt32 = 1e3
meas tran vf32 find vdif at=$&ts32
meas tran vt32 find vthr at=$&ts32
if (vf32 > 100) or (vt32 > 100)
  echo "ERROR: input or DAC level not found at code 32"
  quit 2
end
let threshold_code32_mv = 1000*vf32 - 0.5*rampstep
let dac_code32_mv = 1000*vt32
echo "dac_code32_mv = $&dac_code32_mv"
echo "threshold_code32_mv = $&threshold_code32_mv"
let tq63 = -1
meas tran tq63 when v(q)=$&vh rise=1 td=35.900n
meas tran ql63 find v(q) at=35.900n
if (tq63 < 0) or (tq63 > 52.000e-9) or (ql63 > vh)
  echo "ERROR: no q flip inside the ramp of code 63"
  quit 2
end
let ts63 = tck0 + tper*floor((tq63 - tck0)/tper)
let vf63 = 1e3
let vt63 = 1e3
meas tran vf63 find vdif at=$&ts63
meas tran vt63 find vthr at=$&ts63
if (vf63 > 100) or (vt63 > 100)
  echo "ERROR: input or DAC level not found at code 63"
  quit 2
end
let threshold_code63_mv = 1000*vf63 - 0.5*rampstep
let dac_code63_mv = 1000*vt63
echo "dac_code63_mv = $&dac_code63_mv"
echo "threshold_code63_mv = $&threshold_code63_mv"
let tq64 = -1
meas tran tq64 when v(q)=$&vh rise=1 td=52.900n
meas tran ql64 find v(q) at=52.900n
if (tq64 < 0) or (tq64 > 69.000e-9) or (ql64 > vh)
  echo "ERROR: no q flip inside the ramp of code 64"
  quit 2
end
let ts64 = tck0 + tper*floor((tq64 - tck0)/tper)
let vf64 = 1e3
let vt64 = 1e3
meas tran vf64 find vdif at=$&ts64
meas tran vt64 find vthr at=$&ts64
if (vf64 > 100) or (vt64 > 100)
  echo "ERROR: input or DAC level not found at code 64"
  quit 2
end
let threshold_code64_mv = 1000*vf64 - 0.5*rampstep
let dac_code64_mv = 1000*vt64
echo "dac_code64_mv = $&dac_code64_mv"
echo "threshold_code64_mv = $&threshold_code64_mv"
let tq96 = -1
meas tran tq96 when v(q)=$&vh rise=1 td=69.900n
meas tran ql96 find v(q) at=69.900n
if (tq96 < 0) or (tq96 > 86.000e-9) or (ql96 > vh)
  echo "ERROR: no q flip inside the ramp of code 96"
  quit 2
end
let ts96 = tck0 + tper*floor((tq96 - tck0)/tper)
let vf96 = 1e3
let vt96 = 1e3
meas tran vf96 find vdif at=$&ts96
meas tran vt96 find vthr at=$&ts96
if (vf96 > 100) or (vt96 > 100)
  echo "ERROR: input or DAC level not found at code 96"
  quit 2
end
let threshold_code96_mv = 1000*vf96 - 0.5*rampstep
let dac_code96_mv = 1000*vt96
echo "dac_code96_mv = $&dac_code96_mv"
echo "threshold_code96_mv = $&threshold_code96_mv"
let tq127 = -1
meas tran tq127 when v(q)=$&vh rise=1 td=86.900n
meas tran ql127 find v(q) at=86.900n
if (tq127 < 0) or (tq127 > 103.000e-9) or (ql127 > vh)
  echo "ERROR: no q flip inside the ramp of code 127"
  quit 2
end
let ts127 = tck0 + tper*floor((tq127 - tck0)/tper)
let vf127 = 1e3
let vt127 = 1e3
meas tran vf127 find vdif at=$&ts127
meas tran vt127 find vthr at=$&ts127
if (vf127 > 100) or (vt127 > 100)
  echo "ERROR: input or DAC level not found at code 127"
  quit 2
end
let threshold_code127_mv = 1000*vf127 - 0.5*rampstep
let dac_code127_mv = 1000*vt127
echo "dac_code127_mv = $&dac_code127_mv"
echo "threshold_code127_mv = $&threshold_code127_mv"
* threshold line: least-squares slope over codes 0, 32, 64, 96, 127 (mean code 63.8)
let sxx = (0-63.8)^2 + (32-63.8)^2 + (64-63.8)^2 + (96-63.8)^2 + (127-63.8)^2
let tmean = (threshold_code0_mv + threshold_code32_mv + threshold_code64_mv + threshold_code96_mv + threshold_code127_mv)/5
let sxy = (0-63.8)*(threshold_code0_mv-tmean) + (32-63.8)*(threshold_code32_mv-tmean) + (64-63.8)*(threshold_code64_mv-tmean) + (96-63.8)*(threshold_code96_mv-tmean) + (127-63.8)*(threshold_code127_mv-tmean)
let threshold_step_mv = sxy/sxx
echo "threshold_step_mv = $&threshold_step_mv"
let offset_mv = (threshold_code63_mv + threshold_code64_mv)/2
echo "offset_mv = $&offset_mv"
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
  let tchk = 103.500e-9 + 0.1e-9 + n*100e-12 + 90e-12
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
let tr0 = 103.500e-9 + 0.1e-9 + 10*100e-12 - 30e-12
let tf0 = tr0 + 100e-12
let dcq_r = -1
let dcq_f = -1
meas tran dcq_r trig v(ck) val=$&vh rise=1 td=$&tr0 targ v(q) val=$&vh rise=1 td=$&tr0
meas tran dcq_f trig v(ck) val=$&vh rise=1 td=$&tf0 targ v(q) val=$&vh fall=1 td=$&tf0
if (dcq_r < 0) or (dcq_f < 0) or (dcq_r > 100e-12) or (dcq_f > 100e-12)
  echo "ERROR: clock-to-q not found"
  quit 2
end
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
meas tran kpmax max kp from=103.500n to=105.500n
meas tran kpmin min kp from=103.500n to=105.500n
meas tran kdmax max kd from=103.500n to=105.500n
meas tran kdmin min kd from=103.500n to=105.500n
meas tran ktmax max kt from=103.500n to=105.500n
meas tran ktmin min kt from=103.500n to=105.500n
let kickback_mv = 1000*(kpmax - kpmin)
let kickback_diff_mv = 1000*(kdmax - kdmin)
let dac_kick_mv = 1000*(ktmax - ktmin)
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "dac_kick_mv = $&dac_kick_mv"
let isl = -i(Vsl)
let ida = -i(Vda)
meas tran isl_tog avg isl from=103.500n to=105.500n
meas tran ida_tog avg ida from=103.500n to=105.500n
let slicer_supply_ua = 1e6*isl_tog
let dac_supply_ua = 1e6*ida_tog
echo "slicer_supply_ua = $&slicer_supply_ua"
echo "dac_supply_ua = $&dac_supply_ua"
let slicer_power_uw = slicer_supply_ua*v(vdd)[0]
let dac_power_uw = dac_supply_ua*v(vdd)[0]
echo "slicer_power_uw = $&slicer_power_uw"
echo "dac_power_uw = $&dac_power_uw"
let dcm = (v(thp) + v(thn))/2
meas tran dac_cm avg dcm from=103.500n to=105.500n
let dac_cm_v = dac_cm
let dac_cm_err_mv = 1000*(dac_cm - v(vdd)[0] + 0.15)
echo "dac_cm_v = $&dac_cm_v"
echo "dac_cm_err_mv = $&dac_cm_err_mv"
.endc
.end
