# Detector: gate current of MOS capacitors to vss shifts the low band's DC level

Symptom: a band filter with every capacitor a kit device (build D of the record
"detector_cases, attempt 4": the high band's shunt an nmos_rvt with its gate at vss, the low
band 100 fins of nmos_slvt gate in inversion and 288 fins of nmos_rvt overlap to vss) read ff's
best - 2 (code 2) as "less boost" (-0.221 / -0.066 mV at the integrator's two decisions) where
the detector's time-domain model (notar/det_bands.py predict_decision) gave +0.584 / +0.755 mV;
the transistors read lower than that model by 0.43 / 0.15 / 0.81 mV at tt / ss / ff, at both
cases of a corner alike.
Cause: each of those capacitors has the CTLE common mode (0.49..0.61 V) across it, and the kit's
gate current (igcmod = 1) flows through it: through the low band's 40 kohm series resistor it
pulls lpp / lpn down by 51 / 34 / 83 uV against the high band's nodes (operating point, 490 ohm
sources at the common mode), and the rectifiers carry that common-mode difference to their
outputs (50 / 33 / 81 uV), about 0.30 / 0.17 / 0.49 mV at the integrator toward "less boost".
Largest at ff, the thinnest oxide.
Fix: no DC voltage across any MOS capacitor. The high band's series capacitor (both ends at the
common mode) stays an nmos_rvt at Vgs = 0; the high band's shunt is a scaled capacitor again;
the low band's capacitance lies across lpp / lpn as two nmos_rvt, one each way round, at
Vgs = Vds = 0. The DC difference between the rectifier outputs falls under 0.01 uV at every
corner and the transistors agree with the time-domain model within -0.11 .. +0.14 mV
(build F of the same record).
