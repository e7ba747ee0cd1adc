* dff: rising-edge master-slave D flip-flop, the one leaf of the 1:8 demultiplexer
*
* What it is: a static flip-flop that takes the slicer's full-swing 10 Gb/s data (or the
* output of another dff) and gives q and qb, full swing, a clock-to-q delay after each
* rising edge of ck.
* Topology: transmission gate -> master latch (inverter with a clocked C2MOS feedback
* inverter) -> transmission gate -> slave latch (same) -> output inverters. Two local
* clock inverters (ck -> ckn -> cki) drive every clocked gate, so the ck pin sees one
* small inverter and both phases at the gates are restored edges.
* Master transparent while ck is low, slave transparent while ck is high; each latch
* holds with a clocked feedback inverter that is off while its gate is open (no
* contention, nothing dynamic: the flop holds at any clock rate).
*
* Pins
* | name | dir | domain | level |
* |------|-----|--------|-------|
* | d    | in  | data   | full swing 0..vdd; load one transmission gate (1+1 fins) and, while ck is low, the master node: about 0.3 fF |
* | ck   | in  | clock  | full swing 0..vdd, rising edge samples; load one inverter (2+2 fins), about 0.25 fF |
* | q    | out | data   | full swing, = d sampled at the last ck rise; 2+2-fin driver |
* | qb   | out | data   | full swing, complement of q, one inverter delay after q |
* | vdd  | supply |     | 0.665 .. 0.735 V |
* | vss  | supply |     | 0 V |
*
* Bias: none (static CMOS). Supply current is switching only (about 2 fF of nodes per
* transition of d, plus the clock inverters every ck edge); leakage tens of nA.
* Expected node levels: every internal node at 0 or vdd between edges.
*   ck low: m1 = d, m2 = not d; ck high: m1, m2 held; s1 = m2 as it was at the last ck
*   rise, s2 = not s1; q = not s1 (= d at the last rise), qb = not s2.
* Timing: clock-to-q (ck pin 50 % to q 50 %) of a first-stage flop in the demux bench
*   (load: two flop d pins and wire), worse of rising and falling q:
*   tt 21.8 ps, ss 28.9 ps, ff 17.4 ps. Into 1 fF at ss (separate run): 34 ps.
*   At ss (separate run, 5 ps steps) the flop captures d when d settles at least 6 ps
*   before the ck pin edge and keeps it when d changes 5 ps before the edge or later:
*   the sampling aperture lies about 6 ps before the ck pin edge and is a few ps wide
*   (the local clock inverters delay the gates), far inside the 100 ps bit.
* Why no input inverter: with one, q had to come from the second slave node, a stage
* later; clock-to-q into 1 fF was 42 ps at ss. Driving the master gate from d directly and taking q
* from the first slave node gave 34 ps; the slicer's output driver takes the gate's load.
*
* Device choice: nmos_lvt / pmos_lvt throughout. slvt would be faster but leaks more
* at ff; lvt at ss (0.665 V, 100 C) still turns a 1-fin stage over in under 10 ps into
* the next 1-fin gate. PMOS and NMOS get equal fins (ASAP7 p and n fins drive about alike).
* NMOS bulk to vss, PMOS bulk to vdd, l = 20 nm, whole fins.

.subckt dff d ck q qb vdd vss

* local clock: ckn drives the gates on the "ck low" side, cki the "ck high" side.
* 2 fins for ckn: it carries 4 gate fins and the second inverter (about 0.5 fF) with an
* edge near 6 ps at ss; the ck pin then costs about 0.25 fF, so 24 flops on one clock
* buffer are about 6 fF.
Nckn_n ckn ck vss vss nmos_lvt l=20n nfin=2
Nckn_p ckn ck vdd vdd pmos_lvt l=20n nfin=2
* cki: 1 fin, it carries 4 gate fins (about 0.3 fF)
Ncki_n cki ckn vss vss nmos_lvt l=20n nfin=1
Ncki_p cki ckn vdd vdd pmos_lvt l=20n nfin=1

* master gate, open while ck is low (n gate ckn, p gate cki); 1 fin each: m1 is about
* 0.3 fF, so the gate writes it in a few ps from the d driver
Ntm_n d ckn m1 vss nmos_lvt l=20n nfin=1
Ntm_p d cki m1 vdd pmos_lvt l=20n nfin=1
* master forward inverter: 1 fin drives the slave gate and the master feedback
Nm2_n m2 m1 vss vss nmos_lvt l=20n nfin=1
Nm2_p m2 m1 vdd vdd pmos_lvt l=20n nfin=1
* master feedback (C2MOS), on while ck is high (n clock gate cki, p clock gate ckn);
* 1 fin: it only holds m1, it never fights the open gate
Nfm_pi xfmp m2 vdd vdd pmos_lvt l=20n nfin=1
Nfm_pc m1 ckn xfmp vdd pmos_lvt l=20n nfin=1
Nfm_nc m1 cki xfmn vss nmos_lvt l=20n nfin=1
Nfm_ni xfmn m2 vss vss nmos_lvt l=20n nfin=1

* slave gate, open while ck is high (n gate cki, p gate ckn)
Nts_n m2 cki s1 vss nmos_lvt l=20n nfin=1
Nts_p m2 ckn s1 vdd pmos_lvt l=20n nfin=1
* slave forward inverter: 1 fin drives the qb driver and the slave feedback
Ns2_n s2 s1 vss vss nmos_lvt l=20n nfin=1
Ns2_p s2 s1 vdd vdd pmos_lvt l=20n nfin=1
* slave feedback (C2MOS), on while ck is low (n clock gate ckn, p clock gate cki)
Nfs_pi xfsp s2 vdd vdd pmos_lvt l=20n nfin=1
Nfs_pc s1 cki xfsp vdd pmos_lvt l=20n nfin=1
Nfs_nc s1 ckn xfsn vss nmos_lvt l=20n nfin=1
Nfs_ni xfsn s2 vss vss nmos_lvt l=20n nfin=1

* q driver: 2 fins so that a next flop's d (0.3 fF), the wire (0.15 fF) and the
* logic's input (about 1 fF) take an edge of about 10 ps at ss; it also keeps the
* slave node free of the output load
Nq_n q s1 vss vss nmos_lvt l=20n nfin=2
Nq_p q s1 vdd vdd pmos_lvt l=20n nfin=2
* qb from s2: 1 fin, in the demux it is unused
Nqb_n qb s2 vss vss nmos_lvt l=20n nfin=1
Nqb_p qb s2 vdd vdd pmos_lvt l=20n nfin=1

* wire loads: every internal net and every output port
Cw_ckn ckn vss {cwire}
Cw_cki cki vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_xfmp xfmp vss {cwire}
Cw_xfmn xfmn vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_xfsp xfsp vss {cwire}
Cw_xfsn xfsn vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
.ends dff
