# Detector: the transistors read "less boost" by up to 0.46 mV against the time-domain model

Symptom: with the band filter of build 3a (docs/attempts/detector_cases/3.md) the line
calculation put ff's best - 2 (code 5) at +0.079 mV at the rectifier outputs and the detector's
time-domain model (notar/det_bands.py predict_decision, the bench's own symbols and window, the
run's ac and block figures) at +0.31 / +0.49 mV at the integrator's two decisions; the
transistors gave -0.15 / +0.04 mV, and the first decision read "less boost" (sign_errors 1).
The same comparison over every case of that build and of main's RC band filter: transistors
minus model -0.21 / -0.02 / -0.46 mV at tt / ss / ff (RC band filter: -0.17 / 0 / -0.33 mV),
about equal at best - 2 and best + 2 of a corner.
Cause: not found. Excluded: the new MOS capacitors' gate leakage (operating point at each
corner: 2 uV of rectifier difference). Left: the CTLE's large-signal output against its ac
(the model is linear), and the rectifiers' terms above the square law, largest where it is
coldest (ff, 0 C).
Fix, in part: the weight and the MOS share of the band filter were chosen on the model plus
those offsets (build 3b), which gives the cases a few tenths of a mV at every corner; the
offsets are taken as the transistors gave them, not explained.
Later: with the band filter of the record "detector_cases, attempt 4" (no MOS capacitor with a
DC voltage across it, the low band's capacitance across lpp / lpn instead of to vss) the
transistors agree with the same model within -0.11 .. +0.14 mV at every case; the cause of the
earlier offset is still not isolated.
