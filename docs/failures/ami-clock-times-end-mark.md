# IBIS-AMI bench: the comparison refused the clock times that GetWave returned

- Symptom: the first run of the ami bench trained to DONE and then stopped with "clock times
  are not one a symbol, 1e-10 s apart".
- Cause: pyibis-ami's getWave returns the whole clock-times buffer of a call: after the
  library's ticks (one a decided symbol) come its end mark -1 and the buffer's unused zeros.
  The comparison took all of them as ticks.
- Fix: the comparison (notar/ami_bench.py, compare) ends the ticks at the first one that does not
  follow its predecessor, then checks that the rest are one symbol apart; tests/test_ami_bench.py
  has a case with the end mark and cases of uneven and doubled spacing that must fail.
