* clk_buf: non-inverting clock buffer from a bench clock to its loads
*
* What it is: one design used for every bench clock of the lane: ck10 into the three
* slicer clock inputs (about 3 x 5 fF), and ck5, ck5b, ck2g5, ck2g5b, ck1g25, ck1g25b
* into the flip-flops of the three demux8 (the heaviest of those, ck1g25, is 24 flop
* clock pins, about 7 fF with wires).
* Topology: four static CMOS inverters in a chain, fins 2 -> 6 -> 14 -> 32 (n) / 40 (p),
* a fan-out of about 2.5 a stage, so the input is small (the bench drives it through
* 50 ohm) and the last stage is sized for the heaviest load.
*
* Pins
* | name | dir | domain | level |
* |------|-----|--------|-------|
* | in   | in  | clock  | 0..vdd square wave, 15 ps edges behind 50 ohm; load 2+2 fins, about 0.25 fF |
* | out  | out | clock  | 0..vdd, same polarity as in; 20-80 % edge <= 15 ps at ss into up to about 20 fF |
* | vdd  | supply |    | 0.665 .. 0.735 V |
* | vss  | supply |    | 0 V |
*
* Bias: none (static CMOS). Supply current is C*V*f. Measured in the demux bench, the
* seven buffers together (ck10 into 3 x 5 fF, and ck5, ck5b, ck2g5, ck2g5b, ck1g25,
* ck1g25b into three demux8) draw 318 uA at tt (0.22 mW), 287 uA at ss, 369 uA at ff;
* an estimate from C*V*f puts a little over half of it in the ck10 buffer.
* Expected node levels: every node at 0 or vdd between edges; n1 and n3 are the
* complement of in, n2 and out follow in.
* Timing, ck10 buffer into 3 x 5 fF in the demux bench (50 % at in to 50 % at out, worse of
* rise and fall; 20-80 % edge at out, worse of rise and fall):
*   tt: delay 24.9 ps, edge 6.7 ps;  ss: delay 31.8 ps, edge 9.7 ps;  ff: delay 20.7 ps, edge 5.2 ps.
* Sizing run at ss: into 20 fF the edge is 12.4 ps, so a slicer clock pin up to about
* 6.5 fF still meets 15 ps. The ck1g25 buffer (24 flop clock pins) edges in 3 to 4 ps.

* Device choice: nmos_lvt / pmos_lvt. The last PMOS gets 40 fins to the NMOS's 32
* because at ss and 100 C the PMOS drives less per fin, and the rising edge set the
* size (32/32 gave 11.8 ps rising against 9.3 ps falling into 15 fF).
* NMOS bulk to vss, PMOS bulk to vdd, l = 20 nm, whole fins.

.subckt clk_buf in out vdd vss
* stage 1: 2 fins, small input load for the 50 ohm bench source (RC under 0.1 ps); it
* turns the 15 ps source edge into a restored edge for stage 2 (about 0.9 fF load)
Na_n n1 in vss vss nmos_lvt l=20n nfin=2
Na_p n1 in vdd vdd pmos_lvt l=20n nfin=2
* stage 2: 6 fins, fan-out 3 from stage 1
Nb_n n2 n1 vss vss nmos_lvt l=20n nfin=6
Nb_p n2 n1 vdd vdd pmos_lvt l=20n nfin=6
* stage 3: 14 fins; drives the 72 gate fins of stage 4 (about 4 fF) with an edge near
* 10 ps at ss, so stage 4 crowbar current stays short
Nc_n n3 n2 vss vss nmos_lvt l=20n nfin=14
Nc_p n3 n2 vdd vdd pmos_lvt l=20n nfin=14
* stage 4: 32 n / 40 p fins: 15 fF load plus its own junctions (about 2 fF) with a
* 20-80 % edge under 10 ps at ss, leaving room for a heavier slicer clock pin
Nd_n out n3 vss vss nmos_lvt l=20n nfin=32
Nd_p out n3 vdd vdd pmos_lvt l=20n nfin=40

* wire loads: every internal net and the output port
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_out out vss {cwire}
.ends clk_buf
