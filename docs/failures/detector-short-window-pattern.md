# Detector: a window shorter than the pattern decided on the pattern, not the boost

Symptom: the detector's first-order model (notar/det_bands.py predict_decision) on the bench's
PRBS7 PAM4 gave band ratios that moved by 30 % or more from one 6.4 ns half of the pattern to the
other (tt, code 4: 4.0 against 2.3), more than two boost codes' worth; a decision taken after a
half-period window followed the pattern's local content.
Cause: the low band (0.3 GHz) follows the pattern's slow content, which varies within one
127-symbol period of PRBS7; only a whole period holds the pattern's full spectrum.
Fix: det_rst is released at 3 ns and det_cmp first decides one whole PRBS7 period (12.7 ns)
later. The integrator's time constant (7.4 ns at tt) still weights the end of the window more;
over seven start phases the model's predicted output at best -2 and best +2 kept its sign with
more than 1.5 mV to spare (tt and ss). A longer time constant would weight the window more
evenly but, with the integrator's fixed DC gain (its load's drop over n kT/q), gives less output.
