# CTLE: the model's best boost code at the top code at ff

Symptom: the model's best boost codes were 5 / 4 / 7 at tt / ss / ff; at ff best + 2 is no
code, so the detector bench judged one case there (row detector_cases, 2 / 2 / 1).
Cause: the boost capacitors were scaled capacitors, so the boost zero 1/(Rs/2 Cs) moved with
res_scale x cap_scale (1.32 at ss, 0.72 at ff) while the channel stays put; the eye's optimum
lies at about the same R C at every corner, i.e. about 4 codes at ss and above 7 at ff.
Fix (the record "detector_cases, attempt 4"): the boost capacitors are the overlap capacitance
of nmos_rvt devices (gate at the switch's drain, source and drain at the CTLE's source node,
Vgs = -0.23 V, linear, none to vss), which follows the kit's corner (0.936 / 1.064 of tt at
ss / ff) against cap_scale: R C moves by 1.076 / 0.904. Cu grew 1.35 times (1436 fins, 32.4 fF
at tt) so that the best codes sit at 3 / 3 / 4. The band filter, tuned to the old spread, then
balanced above the best codes (the logic trained 7 at ff and the model's ramp made one error
there); its weight and low band were moved with it (band_filter.sp).
