(notar_rx
    (Description "NOTAR receiver (10 GBd PAM4): front end, CTLE with a 3-bit boost code, three slicers with 7-bit threshold DACs and the band-energy boost detector, from the C++ lane model at the typical corner, with the SystemVerilog logic (Verilator) adapting the boost and the thresholds in GetWave. Model estimate, not a measurement.")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0") (Description "IBIS-AMI version of this file."))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True) (Description "Init returns the impulse response through the front end and the CTLE at the best boost code."))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True) (Description "GetWave runs the receiver and its adaptation."))
        (Modulation (Usage Info) (Type String) (Value "PAM4") (Description "Four levels, Gray-coded: 00, 01, 11, 10 from the lowest."))
        (Ignore_Bits (Usage Info) (Type Integer) (Value 100000) (Description "Symbols (UI) to leave out while the logic trains: a training at the register defaults takes about 50,000 to 75,000 symbols."))
    )
    (Model_Specific
        (seed (Usage In) (Type Integer) (Range 1 0 2147483647) (Description "Seed of the noise and jitter draws."))
        (noise (Usage In) (Type Integer) (List 1 0) (Description "1: the model's input-referred noise (noise_sigma_mv) and sampling jitter (jitter_sigma_ps) at each decision; 0: none."))
        (sample_time_ps (Usage In) (Type Float) (Value -1) (Description "Decision instant after a symbol's launch, ps; -1: the centre of the best boost code's eye from the impulse response."))
        (best_boost (Usage Out) (Type Integer) (Range 0 0 7) (Description "Init: the boost code whose smallest eye is largest on the impulse response."))
        (boost (Usage Out) (Type Integer) (Range 0 0 7) (Description "GetWave: the CTLE boost code that the logic drives."))
        (thr_hi (Usage Out) (Type Integer) (Range 64 0 127) (Description "GetWave: the upper slicer's threshold DAC code."))
        (thr_mid (Usage Out) (Type Integer) (Range 64 0 127) (Description "GetWave: the middle slicer's threshold DAC code."))
        (thr_lo (Usage Out) (Type Integer) (Range 64 0 127) (Description "GetWave: the lower slicer's threshold DAC code."))
        (phase (Usage Out) (Type Integer) (Range 0 0 7) (Description "GetWave: the training phase (0 idle, 1 reset, 2 offset, 3 boost, 4 thresh, 7 link, 5 done, 6 failed)."))
        (done_ui (Usage Out) (Type Integer) (Range -1 -1 2147483647) (Description "GetWave: the first symbol decided with training done; -1 before."))
        (vth_hi_mv (Usage Out) (Type Float) (Range 0 -200 200) (Description "GetWave: the upper slicer's switching point at its code, referred to its input (the DAC law with the slicer's offset), mV."))
        (vth_mid_mv (Usage Out) (Type Float) (Range 0 -200 200) (Description "GetWave: the middle slicer's switching point, mV."))
        (vth_lo_mv (Usage Out) (Type Float) (Range 0 -200 200) (Description "GetWave: the lower slicer's switching point, mV."))
        (prbs_symbols (Usage Out) (Type Integer) (Range 0 0 2147483647) (Description "GetWave: symbols compared by the logic's PRBS7 checker while locked."))
        (prbs_errors (Usage Out) (Type Integer) (Range 0 0 2147483647) (Description "GetWave: wrong symbols counted by the logic's PRBS7 checker while locked (threshold training included)."))
        (prbs_symbols_done (Usage Out) (Type Integer) (Range 0 0 2147483647) (Description "GetWave: symbols compared by the logic's PRBS7 checker since done_ui."))
        (prbs_errors_done (Usage Out) (Type Integer) (Range 0 0 2147483647) (Description "GetWave: wrong symbols counted by the logic's PRBS7 checker since done_ui."))
    )
)
