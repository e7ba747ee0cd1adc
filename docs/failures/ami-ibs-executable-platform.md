# IBIS-AMI: the IBIS file's [Algorithmic Model] was dropped by pyibis-ami

- Symptom: pyibis-ami's IBIS reader (`pyibisami.ibis.parser.parse_ibis_file` on
  ami/notar_rx.ibs) returned "Success!" with the warning "[Algorithmic Model] found outside a
  [Model]", and the model `notar_rx` had no executable, so nothing named the library.
- Cause: the Executable line gave the platform as `Linux_gcc_x86_64`. The reader takes
  Platform_Compiler_Bits as three fields split at `_`; `x86` is neither 32 nor 64, the line did
  not parse, and the section fell out of the [Model].
- Fix: `Executable Linux_gcc_64 libnotar_ami.so notar_rx.ami`. The ami bench now finds the library
  and the parameter file through the IBIS file and fails on any reader warning;
  tests/test_ami_bench.py checks that the old platform string is refused.
