# NOTAR: levels and timing between blocks

What each block may assume of its neighbours. Every block file restates the
levels that it relies on in its header; this page is where they are agreed.
Figures marked "target" are design aims; the benches print what the blocks do.

## Corners (from the locked limits)

| corner | models | vdd | temp | res_scale | cap_scale | cwire |
|---|---|---|---|---|---|---|
| tt | 7nm_TT | 0.700 V | 25 C | 1.00 | 1.00 | 0.15 fF |
| ss | 7nm_SS | 0.665 V | 100 C | 1.15 | 1.15 | 0.15 fF |
| ff | 7nm_FF | 0.735 V | 0 C | 0.85 | 0.85 | 0.15 fF |

The stretch row doubles `cwire` to 0.3 fF at the slow corner.

## Conventions of every block file
- `circuits/NAME.sp` holds `.subckt NAME` with the ports of the block list, in that order.
- Transistors are ASAP7 BSIM-CMG (`nmos_rvt`, `nmos_lvt`, `nmos_slvt`, `pmos_*`), `l=20n`,
  whole fins, instance names starting with `N`; NMOS bulk to `vss`, PMOS bulk to `vdd`.
- Every R is `{VALUE*res_scale}`, every C is `{VALUE*cap_scale}`; nothing else is ideal.
  No B, E, F, G, H sources, no S/W switches, no XSPICE inside a block.
- Every internal net and every output port carries `Cw_<net> <net> vss {cwire}`, collected at
  the end of the file. Inputs are loaded by the block that drives them.

## Bias
- The bench pushes `iref` = 20 uA into `rx_bias.iref` (a current source with 1 Mohm across it).
- `vbn` is the gate of a diode-connected `nmos_lvt nfin=4` in `rx_bias` carrying `iref`: an
  `nmos_lvt` fin on `vbn` with its drain near `vbn` carries 5 uA. Every NMOS current source
  (CTLE tails, DAC units) mirrors `vbn` with `nmos_lvt` fins.
- `vtt` (termination centre tap) targets 0.45 V at tt. The bench driver's common mode is 0.45 V.

## Data path levels
- Pads: 500 mVppd at the driver's matched load, through the 7 dB channel, common mode near 0.45 V.
- CTLE output (`outp`/`outn`, the slicer inputs): common mode vdd - 0.15 V (target, about 0.55 V at
  tt), tracking vdd as a resistor drop from vdd; DC gain about -10 dB, so the outer PAM4 level at the
  slicer inputs is 60 to 90 mV differential at the boost codes within two of the one that suits the
  channel, and its median plus three sigma of raw slicer offset lies inside the DAC's +-127 mV with
  10 mV or more to spare (see "CTLE gain against the DAC's reach" below).
- `thr_dac` outputs `thp`/`thn`: common mode within 30 mV of the CTLE output common mode at every
  corner (also a resistor drop from vdd), difference set by the 7-bit code.
- Slicer threshold for DAC code k: (2k - 127) mV, input-referred; `q` = 1 when `inp - inn` exceeds it.

## Clocks (all from the bench, each through its own `clk_buf`)
- Each bench clock is a 0 to vdd square wave with 15 ps edges behind 50 ohm, into a `clk_buf`.
- `ck10` (10 GHz): the slicers evaluate while it is high; its rising edge at the slicer is the
  sampling instant, placed at the eye centre by the lane bench.
- Slicer `q` is full-swing CMOS, held from one evaluation to the next (output SR latch): it
  changes a clock-to-q delay after each `ck10` rise and stays for one unit interval (100 ps).
- `ck5`/`ck5b` (5 GHz), `ck2g5`/`ck2g5b`, `ck1g25`/`ck1g25b`: the demux's phases, as its file
  states (first stage samples mid-bit; each slower clock toggles at a falling edge of the one above).

## CTLE gain against the DAC's reach
The threshold training (as the specification describes it) steps the upper and lower slicers' DAC
codes to the medians of the outer PAM4 levels as each slicer sees them: the level's median plus the
slicer's raw offset. So at every boost code that the boost loop may leave (two either side of the
best), the farther outer median plus three sigma of raw slicer offset must lie inside the DAC's
+-127 mV. The slicer's raw input-referred offset sigma is taken as 8.5 mV (the mismatch law of the
specification on the slicer's devices; its mismatch bench measures it), three sigma 25.5 mV; the
DAC's step is taken as 2 mV at every corner (the law above). The aim is 10 mV of margin or more.

How the figures are made: bench `ctle_budget` (`notar/ctle_budget.py`, `make ctle-budget`, or
`signoff sim signoff/notar.toml ctle_budget --corner CORNER`) runs the lane's own boost calculation
(the ac of driver, channel and whole transistor lane at each code, through the corner's header and
netlist, as the lane bench does), forms each code's pulse response sampled at that code's eye
centre, sums it over a PRBS7 PAM4 stream (381 symbols after run-in) and takes the median of the
samples of each outer level. The best code is the lane's (the highest calculated eye at its own
centre). The table is from runs on the CTLE devices of commit e93c3a2 (unchanged since), signoff
sim, one corner at a time, cwire 0.15 fF; CPU 133 s (tt), 130 s (ss), 383 s (ff: the
operating point needs gmin stepping at each code).

| corner | code | calculated eye (mV) | outer median hi / lo (mV) | farther median + 3 sigma (mV) | reach (mV) | margin (mV) |
|---|---|---|---|---|---|---|
| tt | 3 | 24.6 | 64.4 / -64.5 | 90.0 | 127 | 37.0 |
| tt | 4 | 36.7 | 69.0 / -69.2 | 94.7 | 127 | 32.3 |
| tt | 5 (best) | 39.3 | 73.8 / -74.3 | 99.8 | 127 | 27.2 |
| tt | 6 | 34.5 | 78.4 / -78.5 | 104.0 | 127 | 23.0 |
| tt | 7 | 29.3 | 82.8 / -82.6 | 108.3 | 127 | 18.7 |
| ss | 2 | 20.1 | 66.3 / -66.8 | 92.3 | 127 | 34.7 |
| ss | 3 | 33.7 | 71.6 / -72.0 | 97.5 | 127 | 29.5 |
| ss | 4 (best) | 45.7 | 77.0 / -77.0 | 102.5 | 127 | 24.5 |
| ss | 5 | 42.1 | 82.4 / -82.0 | 107.9 | 127 | 19.1 |
| ss | 6 | 36.3 | 87.6 / -86.7 | 113.1 | 127 | 13.9 |
| ff | 4 | 20.6 | 57.3 / -57.6 | 83.1 | 127 | 43.9 |
| ff | 5 | 29.2 | 60.7 / -60.7 | 86.2 | 127 | 40.8 |
| ff | 6 (best) | 31.7 | 64.2 / -64.2 | 89.7 | 127 | 37.3 |
| ff | 7 | 30.8 | 67.4 / -68.3 | 93.8 | 127 | 33.2 |

The smallest margin is 13.9 mV (ss, code 6, two above the best); at ff the best code is 6, so only
one code above it exists. The calculated eye at the best code is 45.7 mV at ss, 39.3 mV at tt and
31.7 mV at ff (peak distortion, the worst case of any pattern; the lane's transistor eyes with
PRBS7 are larger). The CTLE's DC gain holds within 0.16 dB over the corners (-10.17, -10.20,
-10.32 dB, bench `ctle`); its peaking at 5 GHz holds within 1 dB (code 7: 7.56, 7.54, 6.63 dB), so
the outer level at the best code moves from 77 mV (ss) to 65 mV (ff). The sampling instant of a
code is its own calculated eye centre; a clock placed elsewhere in the eye moves the medians by a
few mV.

The whole transistor lane with this CTLE (notar.lane on the corner's header and netlist from
signoff sim, run straight after signoff sim's 45-minute wall-clock limit cut it off on a loaded
machine; 170 symbols, 137 compared): ss boost code 4, thresholds 89 / 64 / 38, 0 symbol errors,
smallest eye 47.1 mV and 0.745 UI, 0.0614 pJ/bit, 1790 CPU s; ff boost code 6, thresholds 85 / 64 / 42,
0 symbol errors, smallest eye 38.6 mV and 0.788 UI, 0.0793 pJ/bit, 1847 CPU s. The lane at tt was
not run with this CTLE.
