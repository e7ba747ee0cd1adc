demux8_tran: 1:8 demux and clock buffers, PRBS7 at 10 Gb/s, transient
* What it tests: three demux8 (the lane's real clock load) on seven clk_buf clock
*   buffers (ck10 into three 5 fF slicer clock loads; ck5, ck5b, ck2g5, ck2g5b, ck1g25,
*   ck1g25b into the demux flops). One demux8 gets a 137-bit PRBS7 pattern (x^7+x^6+1,
*   seed all ones) at 10 Gb/s; its eight outputs are compared with the sent bits, word by
*   word, for 9 words (72 bits, words 2 to 10) after the pipeline has filled.
* How it is run: as a sign-off deck (the corner header, dlat and clk_buf come from the
*   sign-off command; demux8 is included from the project's root, $ROOT):
*     signoff sim signoff/notar.toml demux8 --corner ss
*   or by hand with the development runner and ROOT set to the project's root:
*     ROOT=$PWD run_deck.sh ss benches/demux8_tran.sp circuits/dlat.sp circuits/clk_buf.sp
*   (passing circuits/demux8.sp as a cell file as well only adds an ignored redefinition).
* What passes: demux_errors = 0 over demux_bits_compared = 72 at every corner;
*   clkbuf_edge_ps <= 15 at ss; demux_supply_ua * vdd and clkbuf_supply_ua * vdd each
*   under about 1 mW. The deck exits non-zero when a measure finds nothing.
* Run time: 190 to 240 CPU s a corner on a shared machine (ss and ff, 2026-12-19; 1 ps
*   output step, 9 ns, 716 BSIM-CMG transistors: 630 in the three demux8, 56 in the clock
*   buffers, 30 in the bench). The 21-flop demux took about 10 CPU minutes.
* Figures: demux_errors, demux_bits_compared, clk_to_q_ps (first stage at 5 GHz: ck5 at
*   the latch pins to s1l, the a-path output, worse of rising and falling), clkbuf_delay_ps and
*   clkbuf_edge_ps (ck10 buffer into 3 x 5 fF: 50 % in to 50 % out, and 20-80 % at out,
*   worse of rise and fall), demux_supply_ua (the data-fed demux8, average over 8
*   words), clkbuf_supply_ua (all seven clk_buf together), d_to_ck5_ps (a d transition at
*   the demux pin to the next ck5 edge at the flop pins, nominally half a bit).
* Timing at the bench sources (50 % points): bit n of d is sent from 200 ps + n*100 ps +
*   ddly + dshift; ck5 rises at 250 ps + k*200 ps, so bit n is sampled by the ck5 edge at
*   250 ps + n*100 ps (rises for even n, falls for odd n); ck2g5 rises at the ck5 fall at
*   350 ps, ck1g25 at the ck2g5 fall at 550 ps; each complement is the same wave half a
*   period later. ddly = 18 ps makes up for the clock buffer being slower than the data
*   driver, so that ck5 at the flops sits near mid-bit of d at the demux pin; dshift moves
*   d against the clocks for the margin sweep (0 for sign-off).
* Word j (j >= 1) leaves the demux after the ck1g25 rise at 550 ps + j*800 ps and holds
*   bits 8j-7 .. 8j on q0 .. q7 (q0 earliest), as the demux8 file states.
.include $ROOT/circuits/demux8.sp
.param ddly=18p
.param dshift=0

* supplies, split so that each figure has its own source
Vdd_clk vddc 0 {vdd}
Vdd_dm vddm 0 {vdd}
Vdd_dq vddq 0 {vdd}
Vdd_x vddx 0 {vdd}

* bench clocks: 0..vdd, 15 ps edges, 50 ohm, each into its own clk_buf
Vck10 s10 0 PULSE(0 {vdd} 155p 15p 15p 35p 100p)
Vck5 s5 0 PULSE(0 {vdd} 242.5p 15p 15p 85p 200p)
Vck5b s5b 0 PULSE(0 {vdd} 342.5p 15p 15p 85p 200p)
Vck2g5 s2g5 0 PULSE(0 {vdd} 342.5p 15p 15p 185p 400p)
Vck2g5b s2g5b 0 PULSE(0 {vdd} 542.5p 15p 15p 185p 400p)
Vck1g25 s1g25 0 PULSE(0 {vdd} 542.5p 15p 15p 385p 800p)
Vck1g25b s1g25b 0 PULSE(0 {vdd} 942.5p 15p 15p 385p 800p)
R10 s10 i10 50
R5 s5 i5 50
R5b s5b i5b 50
R2g5 s2g5 i2g5 50
R2g5b s2g5b i2g5b 50
R1g25 s1g25 i1g25 50
R1g25b s1g25b i1g25b 50
Xcb10 i10 ck10 vddc 0 clk_buf
Xcb5 i5 ck5 vddc 0 clk_buf
Xcb5b i5b ck5b vddc 0 clk_buf
Xcb2g5 i2g5 ck2g5 vddc 0 clk_buf
Xcb2g5b i2g5b ck2g5b vddc 0 clk_buf
Xcb1g25 i1g25 ck1g25 vddc 0 clk_buf
Xcb1g25b i1g25b ck1g25b vddc 0 clk_buf
* ck10 load: the three slicer clock inputs, about 5 fF each
Csl_hi ck10 0 5f
Csl_mid ck10 0 5f
Csl_lo ck10 0 5f

* data: PWL through 50 ohm and two inverters as at the slicer's latch output
* (a 2-fin lvt inverter, then the slicer's output driver, 4-fin slvt PMOS / 3-fin slvt NMOS)
Vd ds 0 PWL(0 0 92.5p 0 107.5p {vdd} 792.5p {vdd} 807.5p 0 1392.5p 0 1407.5p {vdd} 1492.5p {vdd}
+ 1507.5p 0 1992.5p 0 2007.5p {vdd} 2192.5p {vdd} 2207.5p 0 2592.5p 0 2607.5p {vdd}
+ 2692.5p {vdd} 2707.5p 0 2792.5p 0 2807.5p {vdd} 2892.5p {vdd} 2907.5p 0 3192.5p 0
+ 3207.5p {vdd} 3592.5p {vdd} 3607.5p 0 3792.5p 0 3807.5p {vdd} 3892.5p {vdd} 3907.5p 0
+ 4192.5p 0 4207.5p {vdd} 4292.5p {vdd} 4307.5p 0 4392.5p 0 4407.5p {vdd} 4592.5p {vdd}
+ 4607.5p 0 4792.5p 0 4807.5p {vdd} 5092.5p {vdd} 5107.5p 0 5192.5p 0 5207.5p {vdd}
+ 5292.5p {vdd} 5307.5p 0 5392.5p 0 5407.5p {vdd} 5492.5p {vdd} 5507.5p 0 5692.5p 0
+ 5707.5p {vdd} 6192.5p {vdd} 6207.5p 0 6292.5p 0 6307.5p {vdd} 6392.5p {vdd} 6407.5p 0
+ 6792.5p 0 6807.5p {vdd} 7092.5p {vdd} 7107.5p 0 7392.5p 0 7407.5p {vdd} 7492.5p {vdd}
+ 7507.5p 0 7692.5p 0 7707.5p {vdd} 7792.5p {vdd} 7807.5p 0 7992.5p 0 8007.5p {vdd}
+ 8192.5p {vdd} 8207.5p 0 8292.5p 0 8307.5p {vdd} 8492.5p {vdd} 8507.5p 0 8592.5p 0
+ 8607.5p {vdd} 8692.5p {vdd} 8707.5p 0 8792.5p 0 8807.5p {vdd} 8992.5p {vdd} 9007.5p 0
+ 9092.5p 0 9107.5p {vdd} 9492.5p {vdd} 9507.5p 0 9592.5p 0 9607.5p {vdd} 9792.5p {vdd}
+ 9807.5p 0 10092.5p 0 10107.5p {vdd} 10292.5p {vdd} 10307.5p 0 10392.5p 0 10407.5p {vdd}
+ 10492.5p {vdd} 10507.5p 0 10692.5p 0 10707.5p {vdd} 10792.5p {vdd} 10807.5p 0 10892.5p 0
+ 10907.5p {vdd} 11192.5p {vdd} 11207.5p 0 11292.5p 0 11307.5p {vdd} 11592.5p {vdd}
+ 11607.5p 0 11792.5p 0 11807.5p {vdd} 11992.5p {vdd} 12007.5p 0 12192.5p 0 12207.5p {vdd}
+ 12292.5p {vdd} 12307.5p 0 12392.5p 0 12407.5p {vdd} 12492.5p {vdd} 12507.5p 0 12592.5p 0
+ 12607.5p {vdd} 12692.5p {vdd} 12707.5p 0 12792.5p 0 12807.5p {vdd} 13492.5p {vdd}
+ 13507.5p 0) td={100p+ddly+dshift}
Rd ds di 50
Ndr1_n dx di 0 0 nmos_lvt l=20n nfin=2
Ndr1_p dx di vddx vddx pmos_lvt l=20n nfin=2
Ndr2_n dd dx 0 0 nmos_slvt l=20n nfin=3
Ndr2_p dd dx vddx vddx pmos_slvt l=20n nfin=4
* wire of the slicer's output port
Cw_dd dd 0 {cwire}

* three demux8 on the same clocks; the second and third hold d low (their clock load is
* what they are here for)
Xdm0 dd ck5 ck5b ck2g5 ck2g5b ck1g25 ck1g25b a0 a1 a2 a3 a4 a5 a6 a7 vddm 0 demux8
Xdm1 0 ck5 ck5b ck2g5 ck2g5b ck1g25 ck1g25b b0 b1 b2 b3 b4 b5 b6 b7 vddq 0 demux8
Xdm2 0 ck5 ck5b ck2g5 ck2g5b ck1g25 ck1g25b c0 c1 c2 c3 c4 c5 c6 c7 vddq 0 demux8

* next stage: the logic's input, one 2-fin inverter on each output
.subckt qload8 i0 i1 i2 i3 i4 i5 i6 i7 vdd vss
N0n o0 i0 vss vss nmos_lvt l=20n nfin=2
N0p o0 i0 vdd vdd pmos_lvt l=20n nfin=2
N1n o1 i1 vss vss nmos_lvt l=20n nfin=2
N1p o1 i1 vdd vdd pmos_lvt l=20n nfin=2
N2n o2 i2 vss vss nmos_lvt l=20n nfin=2
N2p o2 i2 vdd vdd pmos_lvt l=20n nfin=2
N3n o3 i3 vss vss nmos_lvt l=20n nfin=2
N3p o3 i3 vdd vdd pmos_lvt l=20n nfin=2
N4n o4 i4 vss vss nmos_lvt l=20n nfin=2
N4p o4 i4 vdd vdd pmos_lvt l=20n nfin=2
N5n o5 i5 vss vss nmos_lvt l=20n nfin=2
N5p o5 i5 vdd vdd pmos_lvt l=20n nfin=2
N6n o6 i6 vss vss nmos_lvt l=20n nfin=2
N6p o6 i6 vdd vdd pmos_lvt l=20n nfin=2
N7n o7 i7 vss vss nmos_lvt l=20n nfin=2
N7p o7 i7 vdd vdd pmos_lvt l=20n nfin=2
.ends qload8
Xla a0 a1 a2 a3 a4 a5 a6 a7 vddx 0 qload8
Xlb b0 b1 b2 b3 b4 b5 b6 b7 vddx 0 qload8
Xlc c0 c1 c2 c3 c4 c5 c6 c7 vddx 0 qload8

.tran 1p 9.05n

.control
run
let vh = 0.5*v(vddm)[0]
let v20 = 0.2*v(vddm)[0]
let v80 = 0.8*v(vddm)[0]

* every measure starts from a value that no real result has, so one that finds
* nothing is caught (a failed meas keeps its old value)
let bad = 0
let tq_r = -1
let tq_f = -1
let tk_r = -1
let tk_f = -1
meas tran tq_r when v(xdm0.s1l)=$&vh rise=2 td=2n
meas tran tq_f when v(xdm0.s1l)=$&vh fall=2 td=2n
if tq_r < 0
  let bad = bad + 1
end
if tq_f < 0
  let bad = bad + 1
end
let tw_r = tq_r - 150p
let tw_f = tq_f - 150p
meas tran tk_r when v(ck5)=$&vh rise=1 td=$&tw_r
meas tran tk_f when v(ck5)=$&vh rise=1 td=$&tw_f
if tk_r < 0
  let bad = bad + 1
end
if tk_f < 0
  let bad = bad + 1
end
let cq_r = (tq_r - tk_r)*1e12
let cq_f = (tq_f - tk_f)*1e12
let clk_to_q_ps = cq_r
if cq_f > cq_r
  let clk_to_q_ps = cq_f
end

let cbd_r = -1
let cbd_f = -1
let cbe_r = -1
let cbe_f = -1
meas tran cbd_r trig v(i10) val=$&vh rise=20 targ v(ck10) val=$&vh rise=20
meas tran cbd_f trig v(i10) val=$&vh fall=20 targ v(ck10) val=$&vh fall=20
meas tran cbe_r trig v(ck10) val=$&v20 rise=20 targ v(ck10) val=$&v80 rise=20
meas tran cbe_f trig v(ck10) val=$&v80 fall=20 targ v(ck10) val=$&v20 fall=20
if cbd_r < 0
  let bad = bad + 1
end
if cbd_f < 0
  let bad = bad + 1
end
if cbe_r < 0
  let bad = bad + 1
end
if cbe_f < 0
  let bad = bad + 1
end
let clkbuf_delay_ps = cbd_r*1e12
if cbd_f > cbd_r
  let clkbuf_delay_ps = cbd_f*1e12
end
let clkbuf_edge_ps = cbe_r*1e12
if cbe_f > cbe_r
  let clkbuf_edge_ps = cbe_f*1e12
end

let c1g_r = -1
meas tran c1g_r trig v(ck1g25) val=$&v20 rise=5 targ v(ck1g25) val=$&v80 rise=5
if c1g_r < 0
  let bad = bad + 1
end
let ck1g25_edge_ps = c1g_r*1e12

let tdx = -1
let tcx = -1
meas tran tdx when v(dd)=$&vh cross=1 td=2n
if tdx < 0
  let bad = bad + 1
end
meas tran tcx when v(ck5)=$&vh cross=1 td=$&tdx
if tcx < 0
  let bad = bad + 1
end
let d_to_ck5_ps = (tcx - tdx)*1e12

* supply currents over 8 whole words (a multiple of every clock period)
let idm = 1
let icb = 1
meas tran idm avg i(vdd_dm) from=2150p to=8550p
meas tran icb avg i(vdd_clk) from=2150p to=8550p
if idm > 0
  let bad = bad + 1
end
if icb > 0
  let bad = bad + 1
end
let demux_supply_ua = -idm*1e6
let clkbuf_supply_ua = -icb*1e6

* the measured figures, printed (and checked) before linearize leaves this plot
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "clkbuf_delay_ps = $&clkbuf_delay_ps"
echo "clkbuf_edge_ps = $&clkbuf_edge_ps"
echo "demux_supply_ua = $&demux_supply_ua"
echo "clkbuf_supply_ua = $&clkbuf_supply_ua"
echo "ck1g25_edge_ps = $&ck1g25_edge_ps"
echo "d_to_ck5_ps = $&d_to_ck5_ps"
if bad > 0
  echo "error: $&bad measures found nothing"
  quit 1
end

* bit check: word j is read at 550 ps + j*800 ps + 450 ps, mid-word, on the output grid
* (linearize makes a new current plot, so the levels and the sent bits are set there)
linearize v(vddm) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7)
let vh = 0.5*v(vddm)[0]
let v20 = 0.2*v(vddm)[0]
let v80 = 0.8*v(vddm)[0]
* the grid step is the transient's output step: read it, never assume it
let tgrid = time[1] - time[0]
* sent bits 0 .. 136 (PRBS7 from the seed all ones, then its first 10 bits again)
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0
let nerr = 0
let ncmp = 0
let nones = 0
let j = 2
while j <= 10
  let ts = 550p + j*800p + 450p
  let idx = floor((ts - time[0])/tgrid + 0.5)
  foreach i 0 1 2 3 4 5 6 7
    let qv = v(a$i)[idx]
    let n = 8*j - 7 + $i
    let want = sent[n]
    let nones = nones + want
    let got = 0
    if qv > vh
      let got = 1
    end
    if qv > v20
      if qv < v80
        let got = 2
      end
    end
    if got <> want
      let nerr = nerr + 1
    end
    let ncmp = ncmp + 1
  end
  let j = j + 1
end

echo "demux_errors = $&nerr"
echo "demux_bits_compared = $&ncmp"
if ncmp < 72
  echo "error: too few bits compared"
  quit 1
end
* the 72 sent bits hold 31 ones: any other count means the check read no pattern
if nones <> 31
  echo "error: the sent pattern was not read ($&nones ones)"
  quit 1
end
quit 0
.endc
.end
