* deser28_dffr: static transmission-gate master-slave D flip-flop, rising edge, with
* an active-low asynchronous reset (q = 0 while rb = 0); private part of deser28.
* Ports: d (in), clk, clkb (clock in, complementary), rb (reset in, active low),
*   q (out), vdd, vss.
* Topology:
*   master (transparent while clk = 0): d -TG1- m1;  m2 = NAND(m1, rb);
*           m2 -INV- mf -TG2 (on clk = 1)- m1
*   slave  (transparent while clk = 1): m2 -TG3- s1; q = NOT s1 (output driver);
*           sf = NAND(q, rb) -TG4 (on clk = 0)- s1
*   rb = 0 forces m2 = 1 and sf = 1, so s1 = 1 and q = 0 in either clock phase,
*   without a fight (each forcing gate drives a node whose other driver is off).
* Sizes (L = 0.13u):
*   TGs N 0.3u / P 0.45u: ~4 kohm into the ~3 fF internal nodes, ~15 ps; the wider
*     PMOS balances the two pass directions.
*   master NAND N 0.6u (two-high) / P 0.45u: drives TG3, s1 and the feedback
*     inverter (~4 fF).
*   feedback inverter and slave feedback NAND: N 0.2u-0.4u / P 0.3u: they only
*     hold nodes behind a TG.
*   output driver wno / wpo (defaults 0.4u/0.8u): the next flip-flop's d input and
*     the feedback NAND (~4 fF); the word outputs use 0.8u/1.6u for the 5 fF logic
*     load plus wire.
* as/ad/ps/pd are left at 0: the kit model computes junction areas from w and ng.
.subckt deser28_dffr d clk clkb rb q vdd vss wno=0.4u wpo=0.8u
* master
XMt1n d  clkb m1 vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XMt1p d  clk  m1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMm1p m2 m1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMm2p m2 rb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMm1n m2 m1 xm  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XMm2n xm rb vss vss sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XMfn  mf m2 vss vss sg13_lv_nmos w=0.2u  l=0.13u ng=1 m=1
XMfp  mf m2 vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1
XMt2n mf clk  m1 vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XMt2p mf clkb m1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* slave
XMt3n m2 clk  s1 vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XMt3p m2 clkb s1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMon  q  s1 vss vss sg13_lv_nmos w={wno} l=0.13u ng=1 m=1
XMop  q  s1 vdd vdd sg13_lv_pmos w={wpo} l=0.13u ng=1 m=1
XMs1p sf q  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1
XMs2p sf rb vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1
XMs1n sf q  xs  vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 m=1
XMs2n xs rb vss vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 m=1
XMt4n sf clkb s1 vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XMt4p sf clk  s1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
.ends deser28_dffr
