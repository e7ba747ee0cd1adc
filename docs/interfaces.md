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
  tt), tracking vdd as a resistor drop from vdd; DC gain about -3 dB, so the outer PAM4 level at the
  slicer inputs is 120 to 180 mV differential with the boost code that suits the channel, and two
  thirds of it fits the DAC's +-127 mV.
- `thr_dac` outputs `thp`/`thn`: common mode within 30 mV of the CTLE output common mode at every
  corner (a resistor network from vdd with a fixed-current sink), difference set by the 7-bit code.
- Slicer threshold for DAC code k: (2k - 127) mV at vdd = 0.70 V, input-referred; `q` = 1 when
  `inp - inn` exceeds it. The step is a supply ratio, 2 mV x vdd / 0.70 V (1.90 / 2.10 mV at the
  ss / ff supplies); the slicer_dc and thr_dac_dc benches print it at each corner.

## Clocks (all from the bench, each through its own `clk_buf`)
- Each bench clock is a 0 to vdd square wave with 15 ps edges behind 50 ohm, into a `clk_buf`.
- `ck10` (10 GHz): the slicers evaluate while it is high; its rising edge at the slicer is the
  sampling instant, placed at the eye centre by the lane bench.
- Slicer `q` is full-swing CMOS, held from one evaluation to the next (output SR latch): it
  changes a clock-to-q delay after each `ck10` rise and stays for one unit interval (100 ps).
- `ck5`/`ck5b` (5 GHz), `ck2g5`/`ck2g5b`, `ck1g25`/`ck1g25b`: the demux's phases, as its file
  states (first stage samples mid-bit; each slower clock toggles at a falling edge of the one above).
