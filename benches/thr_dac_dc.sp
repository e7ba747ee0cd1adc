thr_dac_dc -- the threshold DAC alone at its operating point: law, step errors, common mode, supply, drift
* What it tests: thr_dac biased as in the lane (vbn from a diode-connected nmos_lvt nfin=4 fed with
*   20 uA, as rx_bias gives it), code bits at 0 or vdd; an operating point at each of the 128 codes,
*   then codes 0, 63, 64 and 127 again at 0 C and at 100 C (the process and supply of the corner).
* How it is run: make sim BENCH=thr_dac_dc CORNER=ss (signoff puts the corner header and the cell in
*   front of this deck), at tt, ss (100 C) and ff (0 C). Under half a CPU minute a corner.
* What passes (targets from "NOTAR: levels and timing between blocks", data path levels, and the
*   DAC law of the threshold training): dac_step_mv = 2 mV x vdd / 0.7 V (the law is a supply ratio,
*   dac_step_mv_per_v = 2.857); dac_dnl_max_steps and dac_inl_max_steps well under 0.5 (the trim
*   lands within a step of the slicer's offset); dac_cm_v within 30 mV of the CTLE's output common
*   mode (vdd - 0.15 V at tt); dac_power_mean_uw near 0.15 mW; dac_drift_max_mv under 0.5 mV (one
*   quarter step) from 0 to 100 C with the codes held.
* An operating point that is not found is an ngspice error, which voids the run.
* Figures: dac_step_mv (end codes' difference over 127), dac_step_mv_per_v, dac_reach_mv,
*   dac_offset_mv (mean of codes 63 and 64), dac_dnl_max_steps (largest |step / mean step - 1|),
*   dac_dnl_mid_steps (the 63 -> 64 step, every bit toggles), dac_inl_max_steps (largest distance
*   from the end-point line), dac_cm_v, dac_supply_min_ua / _max_ua, dac_power_mean_uw,
*   dac_drift_max_mv (largest |thp - thn at 100 C - at 0 C| of codes 0, 63, 64, 127).
Vdd  vdd  0  {vdd}
Vm   vdd  vdd_da 0
Iref vdd  vbn 20u
Rref vdd  vbn 1meg
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=4
Cw_vbn vbn 0 {cwire}
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Xdac d0 d1 d2 d3 d4 d5 d6 thp thn vbn vdd_da 0 thr_dac
.control
setplot const
let vsup = @vdd[dc]
let dif = vector(128)
let cmv = vector(128)
let isup = vector(128)
let k = 0
while k < 128
  let kk = k
  let j = 0
  while j < 7
    let half = floor(kk/2)
    let vb = (kk - 2*half)*vsup
    let kk = half
    alter vd$&j dc = $&vb
    let j = j + 1
  end
  op
  let const.dif[k] = v(thp) - v(thn)
  let const.cmv[k] = (v(thp) + v(thn))/2
  let const.isup[k] = i(vm)
  destroy
  setplot const
  let k = k + 1
end
setplot const
let difmv = 1000*dif
let lsb = (difmv[127] - difmv[0])/127
let dac_step_mv = lsb
echo "dac_step_mv = $&dac_step_mv"
let dac_step_mv_per_v = lsb/vsup
echo "dac_step_mv_per_v = $&dac_step_mv_per_v"
let dac_reach_mv = (difmv[127] - difmv[0])/2
echo "dac_reach_mv = $&dac_reach_mv"
let dac_offset_mv = (difmv[63] + difmv[64])/2
echo "dac_offset_mv = $&dac_offset_mv"
let dnlmax = 0
let inlmax = 0
let k = 0
while k < 127
  let dnl = abs((difmv[k+1] - difmv[k])/lsb - 1)
  if dnl > dnlmax
    let dnlmax = dnl
  end
  let k = k + 1
end
let k = 0
while k < 128
  let inl = abs((difmv[k] - difmv[0])/lsb - k)
  if inl > inlmax
    let inlmax = inl
  end
  let k = k + 1
end
let dac_dnl_max_steps = dnlmax
echo "dac_dnl_max_steps = $&dac_dnl_max_steps"
let dac_dnl_mid_steps = (difmv[64] - difmv[63])/lsb - 1
echo "dac_dnl_mid_steps = $&dac_dnl_mid_steps"
let dac_inl_max_steps = inlmax
echo "dac_inl_max_steps = $&dac_inl_max_steps"
let dac_cm_v = mean(cmv)
echo "dac_cm_v = $&dac_cm_v"
let dac_cm_spread_mv = 1000*(vecmax(cmv) - vecmin(cmv))
echo "dac_cm_spread_mv = $&dac_cm_spread_mv"
let dac_supply_min_ua = -1e6*vecmax(isup)
let dac_supply_max_ua = -1e6*vecmin(isup)
if dac_supply_min_ua < 0
  let dac_supply_min_ua = 1e6*vecmin(isup)
  let dac_supply_max_ua = 1e6*vecmax(isup)
end
echo "dac_supply_min_ua = $&dac_supply_min_ua"
echo "dac_supply_max_ua = $&dac_supply_max_ua"
let dac_power_mean_uw = 1e6*abs(mean(isup))*vsup
echo "dac_power_mean_uw = $&dac_power_mean_uw"
* drift: codes 0, 63, 64, 127 at 0 C and at 100 C
let dcold = vector(4)
let dhot = vector(4)
let codes = vector(4)
let codes[0] = 0
let codes[1] = 63
let codes[2] = 64
let codes[3] = 127
let tsel = 0
while tsel < 2
  if tsel < 0.5
    option temp = 0
  else
    option temp = 100
  end
  let n = 0
  while n < 4
    let kk = codes[n]
    let j = 0
    while j < 7
      let half = floor(kk/2)
      let vb = (kk - 2*half)*vsup
      let kk = half
      alter vd$&j dc = $&vb
      let j = j + 1
    end
    op
    if tsel < 0.5
      let const.dcold[n] = v(thp) - v(thn)
    else
      let const.dhot[n] = v(thp) - v(thn)
    end
    destroy
    setplot const
    let n = n + 1
  end
  let tsel = tsel + 1
end
let dac_drift_max_mv = 1000*vecmax(abs(dhot - dcold))
echo "dac_drift_max_mv = $&dac_drift_max_mv"
let dac_drift_code0_mv = 1000*(dhot[0] - dcold[0])
let dac_drift_code127_mv = 1000*(dhot[3] - dcold[3])
echo "dac_drift_code0_mv = $&dac_drift_code0_mv"
echo "dac_drift_code127_mv = $&dac_drift_code127_mv"
.endc
.end
