# NOTAR

NOTAR is a 10 GBd PAM4 receiver slice (20 Gb/s) for accelerator chips linked over short
board traces or twinax: from a differential pad to the decisions of three full-rate
StrongARM slicers, demultiplexed to 1.25 GHz words, on ASAP7 predictive FinFET models at
0.7 V +-5 %, 0 to 100 C and three corners, pre-layout. One source-degenerated CTLE stage
with a 3-bit switched degeneration capacitor equalises the project's own 7 dB (at 5 GHz)
RLGC channel; each slicer has a 7-bit threshold DAC (2 mV steps, +-127 mV), and a
transmission gate across the CTLE outputs serves offset cancel. The boost is meant to adapt
by band-energy balance (high-pass against low-pass energy of the CTLE output, rectified,
integrated and compared), and the thresholds by training to the outer levels' medians; the
detector, the SystemVerilog logic and the C++ model are not built yet (see `signoff/pending`).
Today the lane carries PRBS7 PAM4 in transistors through driver, channel and pads, with
boost and threshold codes from a design calculation that the lane bench states and prints.

```
 bench driver        channel           rx_pad x2   rx_term        ctle            3 x (thr_dac + slicer + demux8)
 PRBS7 PAM4 --50R--[RLGC ladder]--+--[pad+ESD]--[100R diff]--+--[CTLE, C_s by b2:0]--+--[slicer hi ]--demux8--> hi_q[7:0]
 500 mVppd   15 ps   7 dB @5 GHz  |                          |  os_short across out  +--[slicer mid]--demux8--> mid_q[7:0]
                                  +-- 150 fF pad each side   |                       +--[slicer lo ]--demux8--> lo_q[7:0]
                                                             |                       |         ^ thp/thn from thr_dac (7 b)
                                                  rx_bias <- iref                    +--(band-energy detector: not built)
 bench clocks: ck10 (eye centre), ck5/ck2g5/ck1g25 (+ complements) -> clk_buf (one each) -> slicers, demux
```

## Results

Every row of the specification, as the last whole sign-off run printed it. Figures come from
ngspice on the pre-layout transistor netlists (schematic) unless the source says otherwise;
no layout exists. A lane figure is from a short run: it gives the count of symbols simulated
and compared, and proves no low error rate (ngspice's devices are noiseless in transient).

<!-- results:begin -->
(no run recorded yet)
<!-- results:end -->

## Run it

Set up and run the main job, the whole transistor lane at the typical corner (prints the
symbol errors and the eyes, and writes `docs/plots/slicer_input_eye_vs_time_tt.png`):

    make setup lane

Pass the tests (measurements, PRBS source, ngspice reader, channel check):

    make test

`make` lists every target; `make sim BENCH=ctle CORNER=ss` runs one bench at one corner,
`make signoff` the whole sign-off as CI runs it, `make table` rewrites the table above from
the last whole run.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help`): it runs every
bench at the typical, slow and fast corners and holds each figure to the specification's
locked rows (`signoff/notar.limits.toml`, a copy of the locked file). Only a run whose last
line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on
the pending list, `signoff/pending`, which CI prints: the rows not met yet, and the cells and
faults of the specification not built yet. `.ci/run` installs what the project uses, runs
`make test`, builds from source, runs `signoff run` on each configuration in `signoff/`, and
prints the pending list.

## Layout of the project

| folder | what |
|---|---|
| `circuits/` | one leaf block a file (SPICE subcircuits), and the levels above: `demux8.sp`, `rx_lane.sp` |
| `channel/` | the RLGC channel netlist and its generator `fit_channel.py` |
| `benches/` | `ctle_ac.sp` (sign-off bench `ctle`), `slicer_dc.sp`, `demux8_tran.sp`, `channel_ac.sp`, `channel_pulse.py` |
| `notar/` | the lane bench (`lane.py`, sign-off bench `lane`), the driver, PRBS7 source and measurements |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | pytest tests of every measurement the project writes |
| `docs/` | datasheet, interfaces between blocks, design-failure notes, plots |
