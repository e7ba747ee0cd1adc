* demux8: 1:8 demultiplexer from 10 Gb/s to eight 1.25 Gb/s outputs, built of dlat
*
* What it is: the level above the dlat leaf (a subcircuit of 35 dlat instances and nothing
* else). It takes the slicer's full-swing NRZ output d at 10 Gb/s and gives q0..q7 at
* 1.25 Gb/s, all changing together a latch delay after each ck1g25 rise; q0 is the earliest
* bit of each 8-bit word.
* Topology: a tree of three 1:2 stages of one cell each: a flop on the rise of the stage's
* clock (two dlat, the first on the clock, the second on its complement), a flop on its
* fall (two dlat, the other way round), and a retiming latch behind the second flop,
* transparent while the clock is high, so that both outputs of a stage change on the same
* rising edge. A dlat is transparent while its ck pin is low, so the pin pairs of the demux
* give each latch its phase and no flop needs a local clock inverter: 5 latches (30 devices)
* a cell where three static flops took 72.
*   stage 1 (ck5/ck5b):     d -> 2 streams at 5 Gb/s        (5 dlat)
*   stage 2 (ck2g5/ck2g5b): 2 -> 4 streams at 2.5 Gb/s     (10 dlat)
*   stage 3 (ck1g25/b):     4 -> 8 outputs at 1.25 Gb/s    (20 dlat)
* In a cell with clock c and complement cb (x the input):
*   a-path: am = dlat(x, ck=c) holds x from the rise of c; a = dlat(am, ck=cb) passes it while
*           c is high and holds it while c is low: a = x sampled at the rise of c, changing
*           at that rise.
*   b-path: bm = dlat(x, ck=cb) holds x from the fall of c; bs = dlat(bm, ck=c) passes it while
*           c is low; b = dlat(bs, ck=cb) passes bs while c is high: b = x sampled at the
*           fall of c before, changing at the rise of c. When c falls, b closes as bs opens:
*           bs's new value comes a latch delay later than b's clock, which is b's hold margin.
*
* Clock phases it needs, at its pins (that is, at the clk_buf outputs), relative to d:
*   ck5     rises in the middle of a bit of d (that bit is sampled there); 5 GHz.
*   ck5b    the complement of ck5: rises in the middle of the next bit.
*   ck2g5   toggles at ck5 falling edges (it rises at one ck5 fall, falls at the next).
*   ck2g5b  the complement of ck2g5.
*   ck1g25  toggles at ck2g5 falling edges (rises at one ck2g5 fall, falls at the next).
*   ck1g25b the complement of ck1g25.
*   Each slower clock edge then falls half a period of the faster clock after the data
*   that it samples has changed: stage 2 samples 100 ps, stage 3 200 ps after their
*   inputs change, so skew between the clock buffers of up to about +-50 ps is harmless.
*   Each complement must be a true complement within a few ps (the latch pairs of a flop are
*   on both pins): the lane's and the bench's complements come from their own clk_buf,
*   driven by the bench half a period later.
* Which bit lands where: if ck1g25 rises at time T, then q_i (i = 0..7) takes the bit of
* d sampled by ck5 at T - 1000 ps + i * 100 ps. So q7 is the bit sampled at the ck5 rise
* 300 ps before T, q0 the bit sampled 700 ps before that (at a ck5 fall), and the word
* is out at T plus one latch delay.
*
* Sampling window, from copies of the demux bench with d shifted against the clocks
* (benches/demux8_tran.sp with dshift set, 72 bits an offset; "transition" is d's 50 %
* point at the d pin, against the nearest ck5 edge at the latch pins, d_to_ck5_ps):
*   ss: zero errors with transitions from 6.6 ps after one ck5 edge (offset -45 ps) to
*     28.4 ps before the next (offset +20 ps); 17 errors in 72 bits with transitions
*     18.5 ps before the edge (offset +30 ps), 33 with 8.4 ps (offset +40 ps).
*   ff: zero errors with transitions from 12.3 ps after an edge (offset -45 ps) to 22.7 ps
*     before the next (offset +20 ps); 17 errors with 12.7 ps (offset +30 ps), 33 with
*     2.6 ps (offset +40 ps).
*   tt (sign-off deck, offset 0): zero errors, transitions 44.7 ps before the edge.
*   A dlat keeps what it had when its clock rose only if d has passed both of its stages by
*   then, so the window closes 18 to 28 ps before the edge at ss (13 to 23 ps at ff), where
*   the old static flops (one transmission gate) closed about 6 ps before it: the zero-error
*   window is at least 65 ps of the 100 ps bit at ss and at ff (the old demux: at least 85 ps
*   at ss, 75 ps at ff). In the lane, with ck5 at the middle of the slicer's output bit, d
*   changes about 45 to 50 ps before each ck5 edge, which leaves about 20 ps at ss for a
*   late slicer decision. Wider needs faster latch stages (more fins; fins cost no
*   simulation time, the device count does).
*
* Pins
* | name    | dir | domain        | level |
* |---------|-----|---------------|-------|
* | d       | in  | 10 Gb/s data  | full swing 0..vdd NRZ, bit 100 ps; load 2 dlat d pins, gates only (about 0.4 fF) |
* | ck5     | in  | 5 GHz clock   | 0..vdd; load 2 dlat ck pins (about 0.5 fF) |
* | ck5b    | in  | 5 GHz clock   | 0..vdd; load 3 dlat ck pins |
* | ck2g5   | in  | 2.5 GHz clock | 0..vdd; load 4 dlat ck pins |
* | ck2g5b  | in  | 2.5 GHz clock | 0..vdd; load 6 dlat ck pins |
* | ck1g25  | in  | 1.25 GHz clock| 0..vdd; load 8 dlat ck pins (about 2 fF) |
* | ck1g25b | in  | 1.25 GHz clock| 0..vdd; load 12 dlat ck pins (about 3 fF) |
* | q0..q7  | out | 1.25 Gb/s     | full swing, change together after each ck1g25 rise; dlat q drivers |
* | vdd     | supply |            | 0.665 .. 0.735 V |
* | vss     | supply |            | 0 V |
*
* Bias: none (dynamic CMOS). Supply current from switching only; the demux bench prints
* it with PRBS7 data: 32.9 uA at tt, 30.5 uA at ss, 36.9 uA at ff (the 21-flop demux drew
* 56 / 52 / 64 uA). Clock-to-q of the first stage (ck5 at the latch pins to s1l):
* 18.5 ps at tt, 25.5 ps at ss, 14.6 ps at ff.
* Expected node levels: every node at 0 or vdd between edges (a held node within a few mV).
*   Stage nets: s1l = bit sampled at the last ck5 rise, s1e = bit sampled at the ck5 fall
*   before it (one bit earlier), both changing after each ck5 rise;
*   f0..f3 = the four 2.5 Gb/s streams, earliest first, changing after each ck2g5 rise.
*   <cell>_am, _bm, _bs: the cell's latch nodes as above; <cell>_*b: the latches' unused qb.
* Sizes: every latch is the one dlat; the stage structure, not device size, sets timing.

.subckt demux8 d ck5 ck5b ck2g5 ck2g5b ck1g25 ck1g25b q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
* stage 1: s1l = d at a ck5 rise, s1e = d at the ck5 fall before it
Xs1_am d ck5 s1_am s1_amb vdd vss dlat
Xs1_a s1_am ck5b s1l s1_ab vdd vss dlat
Xs1_bm d ck5b s1_bm s1_bmb vdd vss dlat
Xs1_bs s1_bm ck5 s1_bs s1_bsb vdd vss dlat
Xs1_b s1_bs ck5b s1e s1_bb vdd vss dlat
* stage 2, stream s1e: f2 = its bit at a ck2g5 rise, f0 = its bit at the ck2g5 fall before
Xs2e_am s1e ck2g5 s2e_am s2e_amb vdd vss dlat
Xs2e_a s2e_am ck2g5b f2 s2e_ab vdd vss dlat
Xs2e_bm s1e ck2g5b s2e_bm s2e_bmb vdd vss dlat
Xs2e_bs s2e_bm ck2g5 s2e_bs s2e_bsb vdd vss dlat
Xs2e_b s2e_bs ck2g5b f0 s2e_bb vdd vss dlat
* stage 2, stream s1l: f3 at a ck2g5 rise, f1 at the ck2g5 fall before
Xs2l_am s1l ck2g5 s2l_am s2l_amb vdd vss dlat
Xs2l_a s2l_am ck2g5b f3 s2l_ab vdd vss dlat
Xs2l_bm s1l ck2g5b s2l_bm s2l_bmb vdd vss dlat
Xs2l_bs s2l_bm ck2g5 s2l_bs s2l_bsb vdd vss dlat
Xs2l_b s2l_bs ck2g5b f1 s2l_bb vdd vss dlat
* stage 3, stream f0: q4 at a ck1g25 rise, q0 at the ck1g25 fall before
Xs3_0_am f0 ck1g25 s3_0_am s3_0_amb vdd vss dlat
Xs3_0_a s3_0_am ck1g25b q4 s3_0_ab vdd vss dlat
Xs3_0_bm f0 ck1g25b s3_0_bm s3_0_bmb vdd vss dlat
Xs3_0_bs s3_0_bm ck1g25 s3_0_bs s3_0_bsb vdd vss dlat
Xs3_0_b s3_0_bs ck1g25b q0 s3_0_bb vdd vss dlat
* stage 3, stream f1: q5 at a ck1g25 rise, q1 at the ck1g25 fall before
Xs3_1_am f1 ck1g25 s3_1_am s3_1_amb vdd vss dlat
Xs3_1_a s3_1_am ck1g25b q5 s3_1_ab vdd vss dlat
Xs3_1_bm f1 ck1g25b s3_1_bm s3_1_bmb vdd vss dlat
Xs3_1_bs s3_1_bm ck1g25 s3_1_bs s3_1_bsb vdd vss dlat
Xs3_1_b s3_1_bs ck1g25b q1 s3_1_bb vdd vss dlat
* stage 3, stream f2: q6 at a ck1g25 rise, q2 at the ck1g25 fall before
Xs3_2_am f2 ck1g25 s3_2_am s3_2_amb vdd vss dlat
Xs3_2_a s3_2_am ck1g25b q6 s3_2_ab vdd vss dlat
Xs3_2_bm f2 ck1g25b s3_2_bm s3_2_bmb vdd vss dlat
Xs3_2_bs s3_2_bm ck1g25 s3_2_bs s3_2_bsb vdd vss dlat
Xs3_2_b s3_2_bs ck1g25b q2 s3_2_bb vdd vss dlat
* stage 3, stream f3: q7 at a ck1g25 rise, q3 at the ck1g25 fall before
Xs3_3_am f3 ck1g25 s3_3_am s3_3_amb vdd vss dlat
Xs3_3_a s3_3_am ck1g25b q7 s3_3_ab vdd vss dlat
Xs3_3_bm f3 ck1g25b s3_3_bm s3_3_bmb vdd vss dlat
Xs3_3_bs s3_3_bm ck1g25 s3_3_bs s3_3_bsb vdd vss dlat
Xs3_3_b s3_3_bs ck1g25b q3 s3_3_bb vdd vss dlat

* wire loads: every internal net and every output port
Cw_s1_am s1_am vss {cwire}
Cw_s1_amb s1_amb vss {cwire}
Cw_s1l s1l vss {cwire}
Cw_s1_ab s1_ab vss {cwire}
Cw_s1_bm s1_bm vss {cwire}
Cw_s1_bmb s1_bmb vss {cwire}
Cw_s1_bs s1_bs vss {cwire}
Cw_s1_bsb s1_bsb vss {cwire}
Cw_s1e s1e vss {cwire}
Cw_s1_bb s1_bb vss {cwire}
Cw_s2e_am s2e_am vss {cwire}
Cw_s2e_amb s2e_amb vss {cwire}
Cw_f2 f2 vss {cwire}
Cw_s2e_ab s2e_ab vss {cwire}
Cw_s2e_bm s2e_bm vss {cwire}
Cw_s2e_bmb s2e_bmb vss {cwire}
Cw_s2e_bs s2e_bs vss {cwire}
Cw_s2e_bsb s2e_bsb vss {cwire}
Cw_f0 f0 vss {cwire}
Cw_s2e_bb s2e_bb vss {cwire}
Cw_s2l_am s2l_am vss {cwire}
Cw_s2l_amb s2l_amb vss {cwire}
Cw_f3 f3 vss {cwire}
Cw_s2l_ab s2l_ab vss {cwire}
Cw_s2l_bm s2l_bm vss {cwire}
Cw_s2l_bmb s2l_bmb vss {cwire}
Cw_s2l_bs s2l_bs vss {cwire}
Cw_s2l_bsb s2l_bsb vss {cwire}
Cw_f1 f1 vss {cwire}
Cw_s2l_bb s2l_bb vss {cwire}
Cw_s3_0_am s3_0_am vss {cwire}
Cw_s3_0_amb s3_0_amb vss {cwire}
Cw_s3_0_ab s3_0_ab vss {cwire}
Cw_s3_0_bm s3_0_bm vss {cwire}
Cw_s3_0_bmb s3_0_bmb vss {cwire}
Cw_s3_0_bs s3_0_bs vss {cwire}
Cw_s3_0_bsb s3_0_bsb vss {cwire}
Cw_s3_0_bb s3_0_bb vss {cwire}
Cw_s3_1_am s3_1_am vss {cwire}
Cw_s3_1_amb s3_1_amb vss {cwire}
Cw_s3_1_ab s3_1_ab vss {cwire}
Cw_s3_1_bm s3_1_bm vss {cwire}
Cw_s3_1_bmb s3_1_bmb vss {cwire}
Cw_s3_1_bs s3_1_bs vss {cwire}
Cw_s3_1_bsb s3_1_bsb vss {cwire}
Cw_s3_1_bb s3_1_bb vss {cwire}
Cw_s3_2_am s3_2_am vss {cwire}
Cw_s3_2_amb s3_2_amb vss {cwire}
Cw_s3_2_ab s3_2_ab vss {cwire}
Cw_s3_2_bm s3_2_bm vss {cwire}
Cw_s3_2_bmb s3_2_bmb vss {cwire}
Cw_s3_2_bs s3_2_bs vss {cwire}
Cw_s3_2_bsb s3_2_bsb vss {cwire}
Cw_s3_2_bb s3_2_bb vss {cwire}
Cw_s3_3_am s3_3_am vss {cwire}
Cw_s3_3_amb s3_3_amb vss {cwire}
Cw_s3_3_ab s3_3_ab vss {cwire}
Cw_s3_3_bm s3_3_bm vss {cwire}
Cw_s3_3_bmb s3_3_bmb vss {cwire}
Cw_s3_3_bs s3_3_bs vss {cwire}
Cw_s3_3_bsb s3_3_bsb vss {cwire}
Cw_s3_3_bb s3_3_bb vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_q5 q5 vss {cwire}
Cw_q6 q6 vss {cwire}
Cw_q7 q7 vss {cwire}
.ends demux8
