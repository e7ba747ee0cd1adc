* Record of the calculation of the record "detector_cases, attempt 4": band filter DC: the low and high band nodes against the common mode, rectifier outputs
.include build/sim/detector_d_tt/spec/detector/tt/header.spice
.include build/sim/detector_d_tt/spec/detector/tt/cells.spice
Vdd vdd 0 {vdd}
Iref vdd iref dc 20u
Riref vdd iref 1meg
Xbias iref vbn vtt vdd 0 rx_bias
.param vcm = {vdd - 0.152*res_scale}
Vp sp 0 {vcm}
Vn sn 0 {vcm}
Rp sp ip 490
Rn sn in 490
Xbf ip in hpp hpn lpp lpn 0 band_filter
Xrh hpp hpn rh vbn vdd 0 rectifier
Xrl lpp lpn rl vbn vdd 0 rectifier
.control
op
print v(ip) v(xbf.cm) v(hpp) v(lpp) v(rh) v(rl) v(rl)-v(rh) v(lpp)-v(hpp)
.endc
.end
