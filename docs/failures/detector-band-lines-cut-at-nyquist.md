# Detector band calculation: the high band lost the lines above 5 GHz

Symptom: the band calculation (notar/det_bands.py) put the high band's mean square 30 % below
that of a time-domain run of the same transfer over one PRBS7 period (code 2, tt: 1.38 against
1.90 mV^2), and the weight it gave would have put the balance near code 7.
Cause: the pattern's line spectrum came from a real FFT of the 127 symbol levels, which stops
at half the symbol rate (5 GHz). The driver's waveform has lines to far above that (each line
is the symbols' DFT, periodic in 1/UI, times the pulse shape), and the high band lives there.
Fix: the DFT is extended periodically to 32 GHz (A[m mod N]) and multiplied by the pulse and
edge shape; the line sums now match the time-domain mean squares within 5 %, and a test holds
the spectrum's total to the waveform's mean square (tests/test_detector.py).
