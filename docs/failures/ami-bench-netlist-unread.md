# IBIS-AMI bench: its figures were not the circuit's

- Symptom: `signoff sim signoff/notar.toml ami --corner tt` judged neither AMI row: "the command
  of bench ami never read $SIGNOFF_NETLIST, so its figures are not this circuit's".
- Cause: the library carries the CTLE, detector and slicer parameters of model/params_tt.txt
  (the model's extraction at tt, committed); the bench ran the library only, so nothing tied its
  figures to the circuits of the tree: a CTLE changed since the extraction would have gone
  unnoticed.
- Fix: the bench first runs the CTLE's ac at each boost code (benches/ctle_ac.sp through the
  corner's header and netlist, as the extraction does) and compares it with the CTLE fits that
  the library computes with: ctle_mismatch_db, 0.39 dB at tt (the fits' own error, 0.40 dB);
  above 1 dB the parameter file is stale and the bench fails. The bench's cells are the CTLE
  bench's.
