* demux8: 1:8 demultiplexer from 10 Gb/s to eight 1.25 Gb/s outputs, built of dff
*
* What it is: the level above the dff leaf (a subcircuit of 21 dff instances and
* nothing else). It takes the slicer's full-swing NRZ output d at 10 Gb/s and gives
* q0..q7 at 1.25 Gb/s, all changing together one dff clock-to-q after each ck1g25
* rise; q0 is the earliest bit of each 8-bit word.
* Topology: a tree of three 1:2 stages. Each stage has a flop on the clock, a flop on
* its complement, and a retiming flop on the clock behind the complement flop, so that
* both outputs of a stage change on the same clock edge:
*   stage 1 (ck5/ck5b):     d -> 2 streams at 5 Gb/s        (3 dff)
*   stage 2 (ck2g5/ck2g5b): 2 -> 4 streams at 2.5 Gb/s     (6 dff)
*   stage 3 (ck1g25/b):     4 -> 8 outputs at 1.25 Gb/s    (12 dff)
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
* Which bit lands where: if ck1g25 rises at time T, then q_i (i = 0..7) takes the bit of
* d sampled by ck5 at T - 1000 ps + i * 100 ps. So q7 is the bit sampled at the ck5 rise
* 300 ps before T, q0 the bit sampled 700 ps before that (at a ck5 fall), and the word
* is out at T plus one clock-to-q. Latency from q0's sampling instant: 1000 ps + t_cq.
*
* Sampling window, from copies of the demux bench with d shifted against the clocks
* (32 bits an offset, 2 ps output step; "transition" is d's 50 % point at the d pin,
* measured against the nearest ck5 edge at the flop pins):
*   ss: zero errors at every offset tried, d transitions from 5.5 ps after one ck5 edge to
*     9 ps before the next (offsets -45, -25, 0, +40 ps): at least 85 ps of the 100 ps bit.
*   ff: zero errors with transitions from 12 ps after an edge to 13 ps before the next
*     (offsets -45, 0, +30 ps); 2 errors in 32 bits with transitions 3.3 ps before the
*     edge (offset +40 ps): the flop wants d settled some 4 ps or more before its ck pin
*     edge, so the zero-error window at ff is at least 75 ps and under 97 ps of the bit.
*   In the nominal bench placement (offset 0) d changes 43 to 49 ps before a ck5 edge.
*
* Pins
* | name    | dir | domain        | level |
* |---------|-----|---------------|-------|
* | d       | in  | 10 Gb/s data  | full swing 0..vdd NRZ, bit 100 ps; load 2 dff d pins (about 0.6 fF) |
* | ck5     | in  | 5 GHz clock   | 0..vdd; load 2 dff ck pins (about 0.5 fF) |
* | ck5b    | in  | 5 GHz clock   | 0..vdd; load 1 dff ck pin |
* | ck2g5   | in  | 2.5 GHz clock | 0..vdd; load 4 dff ck pins |
* | ck2g5b  | in  | 2.5 GHz clock | 0..vdd; load 2 dff ck pins |
* | ck1g25  | in  | 1.25 GHz clock| 0..vdd; load 8 dff ck pins (about 2 fF) |
* | ck1g25b | in  | 1.25 GHz clock| 0..vdd; load 4 dff ck pins |
* | q0..q7  | out | 1.25 Gb/s     | full swing, change together after each ck1g25 rise; dff q drivers (2+2 fins) |
* | vdd     | supply |            | 0.665 .. 0.735 V |
* | vss     | supply |            | 0 V |
*
* Bias: none (static CMOS). Supply current from switching only; the demux bench prints
* it with PRBS7 data: 56 uA at tt (39 uW), 52 uA at ss, 64 uA at ff.
* Expected node levels: every node at 0 or vdd between edges. Stage nets:
*   s1l = bit sampled at the last ck5 rise, s1b = bit at the last ck5 fall,
*   s1e = s1b retimed (one bit earlier than s1l);
*   f0..f3 = the four 2.5 Gb/s streams, earliest first, changing after each ck2g5 rise;
*   g0..g3 = f0..f3 sampled at ck1g25b rises, retimed into q0..q3.
* Sizes: every flop is the one dff; the stage structure, not device size, sets timing.
* Unused qb outputs end on their own nets (nqb_*), loaded by their wire only.

.subckt demux8 d ck5 ck5b ck2g5 ck2g5b ck1g25 ck1g25b q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
* stage 1: even bits on ck5 rises, odd bits on ck5b rises, the odd ones retimed on ck5
* later bit of each pair, sampled at a ck5 rise
Xs1a d ck5 s1l nqb_s1a vdd vss dff
* earlier bit of each pair, sampled at a ck5 fall
Xs1b d ck5b s1b nqb_s1b vdd vss dff
* retimes s1b onto the ck5 rise, beside s1l
Xs1c s1b ck5 s1e nqb_s1c vdd vss dff

* stage 2: each 5 Gb/s stream split on ck2g5 / ck2g5b, the ck2g5b half retimed on ck2g5
* later bit of stream s1e, sampled at a ck2g5 rise
Xs2ea s1e ck2g5 f2 nqb_s2ea vdd vss dff
* earlier bit of stream s1e, sampled at a ck2g5 fall
Xs2eb s1e ck2g5b s2eb nqb_s2eb vdd vss dff
* retimes s2eb onto the ck2g5 rise
Xs2ec s2eb ck2g5 f0 nqb_s2ec vdd vss dff
* later bit of stream s1l, sampled at a ck2g5 rise
Xs2la s1l ck2g5 f3 nqb_s2la vdd vss dff
* earlier bit of stream s1l, sampled at a ck2g5 fall
Xs2lb s1l ck2g5b s2lb nqb_s2lb vdd vss dff
* retimes s2lb onto the ck2g5 rise
Xs2lc s2lb ck2g5 f1 nqb_s2lc vdd vss dff

* stage 3: each 2.5 Gb/s stream split on ck1g25 / ck1g25b, the ck1g25b half retimed on ck1g25
* later bit of f0, sampled at a ck1g25 rise: q4
Xs3_0a f0 ck1g25 q4 nqb_s3_0a vdd vss dff
* earlier bit of f0, sampled at a ck1g25 fall
Xs3_0b f0 ck1g25b g0 nqb_s3_0b vdd vss dff
* retimes g0 onto the ck1g25 rise: q0
Xs3_0c g0 ck1g25 q0 nqb_s3_0c vdd vss dff
* later bit of f1, sampled at a ck1g25 rise: q5
Xs3_1a f1 ck1g25 q5 nqb_s3_1a vdd vss dff
* earlier bit of f1, sampled at a ck1g25 fall
Xs3_1b f1 ck1g25b g1 nqb_s3_1b vdd vss dff
* retimes g1 onto the ck1g25 rise: q1
Xs3_1c g1 ck1g25 q1 nqb_s3_1c vdd vss dff
* later bit of f2, sampled at a ck1g25 rise: q6
Xs3_2a f2 ck1g25 q6 nqb_s3_2a vdd vss dff
* earlier bit of f2, sampled at a ck1g25 fall
Xs3_2b f2 ck1g25b g2 nqb_s3_2b vdd vss dff
* retimes g2 onto the ck1g25 rise: q2
Xs3_2c g2 ck1g25 q2 nqb_s3_2c vdd vss dff
* later bit of f3, sampled at a ck1g25 rise: q7
Xs3_3a f3 ck1g25 q7 nqb_s3_3a vdd vss dff
* earlier bit of f3, sampled at a ck1g25 fall
Xs3_3b f3 ck1g25b g3 nqb_s3_3b vdd vss dff
* retimes g3 onto the ck1g25 rise: q3
Xs3_3c g3 ck1g25 q3 nqb_s3_3c vdd vss dff

* wire loads: every internal net and every output port
Cw_nqb_s1a nqb_s1a vss {cwire}
Cw_nqb_s1b nqb_s1b vss {cwire}
Cw_nqb_s1c nqb_s1c vss {cwire}
Cw_s1l s1l vss {cwire}
Cw_s1b s1b vss {cwire}
Cw_s1e s1e vss {cwire}
Cw_nqb_s2ea nqb_s2ea vss {cwire}
Cw_nqb_s2eb nqb_s2eb vss {cwire}
Cw_nqb_s2ec nqb_s2ec vss {cwire}
Cw_s2eb s2eb vss {cwire}
Cw_nqb_s2la nqb_s2la vss {cwire}
Cw_nqb_s2lb nqb_s2lb vss {cwire}
Cw_nqb_s2lc nqb_s2lc vss {cwire}
Cw_s2lb s2lb vss {cwire}
Cw_f0 f0 vss {cwire}
Cw_f1 f1 vss {cwire}
Cw_f2 f2 vss {cwire}
Cw_f3 f3 vss {cwire}
Cw_nqb_s3_0a nqb_s3_0a vss {cwire}
Cw_nqb_s3_0b nqb_s3_0b vss {cwire}
Cw_nqb_s3_0c nqb_s3_0c vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_nqb_s3_1a nqb_s3_1a vss {cwire}
Cw_nqb_s3_1b nqb_s3_1b vss {cwire}
Cw_nqb_s3_1c nqb_s3_1c vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_nqb_s3_2a nqb_s3_2a vss {cwire}
Cw_nqb_s3_2b nqb_s3_2b vss {cwire}
Cw_nqb_s3_2c nqb_s3_2c vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_nqb_s3_3a nqb_s3_3a vss {cwire}
Cw_nqb_s3_3b nqb_s3_3b vss {cwire}
Cw_nqb_s3_3c nqb_s3_3c vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_q5 q5 vss {cwire}
Cw_q6 q6 vss {cwire}
Cw_q7 q7 vss {cwire}
.ends demux8
