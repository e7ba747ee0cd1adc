[IBIS Ver]       7.0
[File Name]      notar_rx.ibs
[File Rev]       1.0
[Date]           2026-12-19
[Source]         NOTAR receiver: the C++ lane model at the typical corner with the SystemVerilog
                 logic (Verilator), built from ami/ by make ami. Analog data: the pad
                 capacitance and the 50 ohm a side of the 100 ohm differential termination
                 of the specification; no I-V data were simulated for this file.
[Notes]          The equalisation, the slicers and their adaptation are in the algorithmic
                 model (notar_rx.ami, libnotar_ami.so). Its input is the voltage across a
                 matched 100 ohm load; the front end (pad, ESD, termination) is inside it.
[Disclaimer]     Model estimate of a pre-layout design; no compliance with a standard is claimed.
[Copyright]      NOTAR project
|
[Component]      notar_rx
[Manufacturer]   NOTAR project
[Package]
| variable       typ        min        max
R_pkg            0          NA         NA
L_pkg            0nH        NA         NA
C_pkg            0pF        NA         NA
|
[Pin]  signal_name  model_name  R_pin  L_pin  C_pin
1      rxp          notar_rx
2      rxn          notar_rx
|
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
1           2        0.02V  0ns         NA          NA
|
[Model]          notar_rx
Model_type       Input
Vinl = 0.340V
Vinh = 0.360V
C_comp           150fF      150fF      150fF
|
[Voltage Range]  0.700V     0.665V     0.735V
[Rgnd]           100        100        100
|
[Algorithmic Model]
Executable Linux_gcc_64 libnotar_ami.so notar_rx.ami
[End Algorithmic Model]
|
[End]
