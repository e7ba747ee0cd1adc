* dlat: single-clock (TSPC) latch, transparent while ck is low; the one leaf of the 1:8 demux
*
* What it is: a level-sensitive latch with one clock pin. While ck is low it passes d to q
* (two inverting stages, so q = d); at the rise of ck it keeps the value d had and holds it
* while ck is high. Two of them on complementary clocks make a flip-flop (demux8 wires them
* from its ck / ckb pin pairs, so no flop needs a local clock inverter).
* Topology: two clocked half-latches in a row (true single-phase clock latch, P type):
*   stage 1: qb = not d; its pull-down (nmos, gate d) is always on, its pull-up (pmos, gate
*            d, in series with a pmos gated by ck) works only while ck is low;
*   stage 2: q = not qb, built the same way, gated by the same ck.
* While ck is high each stage can only pull its output down; stage 1 can fall only when d
* rises, which turns stage 2's pull-down off, so q keeps its value: the latch holds.
* q is held actively in one state (q = 0 through the pull-down while qb = 1) and on its own
* capacitance in the other (q = 1 while ck is high), for at most half the slowest demux
* clock (400 ps); in the demux bench and the lane every held level read as a full level.
* At DC with every clock low (the bench's clocks start low), every latch is transparent and
* every node is driven: the operating point has no floating node of this cell.
*
* Pins
* | name | dir | domain | level |
* |------|-----|--------|-------|
* | d    | in  | data   | full swing 0..vdd; load: gates only, 1 n fin + 2 p fins (about 0.2 fF): no transmission gate, so no charge of the latch reaches d |
* | ck   | in  | clock  | full swing 0..vdd; low = transparent, high = hold; load 2 + 2 p fins (about 0.25 fF) |
* | q    | out | data   | = d while ck is low; held while ck is high; 1-fin n / 2+2-fin p stack drive |
* | qb   | out | data   | stage 1's node: = not d while ck is low; while ck is high it may fall (when d rises) and then no longer is the complement of q. Unused in the demux |
* | vdd  | supply |     | 0.665 .. 0.735 V |
* | vss  | supply |     | 0 V |
*
* Bias: none (dynamic CMOS). Supply current is switching only; no static path.
* Expected node levels: ck low: qb = not d, q = d, x1 = vdd when d = 0, x2 = vdd when qb = 0.
*   ck high: q holds; x1 = vdd while d = 0, x2 = vdd while qb = 0, else they keep their level.
* Timing and margins: as a flop pair in the demux, see circuits/demux8.sp (sampling window at
*   ss and ff from the demux bench).
* Sizes: pull-down 1 n fin against a pull-up of two 2-fin p devices in series (about one fin
*   of drive), so rise and fall are about equal (ASAP7 p and n fins drive about alike).
*   Device count matters more than fins here: the lane's transient spends most of its time
*   evaluating devices, so the latch has six (the static flop it replaces had 24 for two
*   latches). The clock pmos sits next to the output in each stack: in the hold half it is
*   off and keeps the stack node (charged to vdd while transparent) away from the held
*   output (docs/failures/demux-latch-stack-charge-sharing.md). With this order the lane's
*   operating point needs the bench's rshunt (docs/failures/demux-latch-operating-point.md).
* Device choice: nmos_lvt / pmos_lvt, l = 20 nm, whole fins; NMOS bulk to vss, PMOS bulk to vdd.

.subckt dlat d ck q qb vdd vss
* stage 1: qb = not d while ck is low
Nn1 qb d vss vss nmos_lvt l=20n nfin=1
Np1 qb ck x1 vdd pmos_lvt l=20n nfin=2
Np2 x1 d vdd vdd pmos_lvt l=20n nfin=2
* stage 2: q = not qb while ck is low
Nn2 q qb vss vss nmos_lvt l=20n nfin=1
Np3 q ck x2 vdd pmos_lvt l=20n nfin=2
Np4 x2 qb vdd vdd pmos_lvt l=20n nfin=2

* wire loads: every internal net and every output port
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
.ends dlat
