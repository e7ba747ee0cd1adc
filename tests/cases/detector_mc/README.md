Inputs of tests/test_detector_mc.py (written by hand for the tests, not by a simulation):
- ctle_no_rsh.sp: a ctle subcircuit without its shunt resistor Rsh (must be refused).
- ctle_rl_unequal.sp: RLp and RLn of different values (must be refused).
- det_chop_only.sp: a netlist with det_chop but no det_cds or det_dac (a half-built cancel; refused).
- cell_with_instance.sp: a band_filter that instantiates a subcircuit (its devices would carry no
  mismatch; refused).
- log_two_stops_one_retry.txt, log_one_stop_one_retry.txt, log_singular.txt: ngspice logs for the
  retry rule of the .control loops.
- vote_garbled.txt: a wrdata file with a field that is not a number.
