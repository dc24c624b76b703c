* pod_wdrv: two-segment pseudo-open-drain write driver (IHP SG13G2, ngspice)
*
* Topology: two identical segments in parallel on the pad. Each segment is a PMOS
*   pull-up and an NMOS pull-down whose drains meet at an inner node, and one rppd
*   bank from that node to the pad (the resistor makes the segment linear and puts
*   the drain junctions behind it). Pre-drivers on vddq, per segment:
*     enb = NAND(oe, seg), en = not enb
*     pull-up gate   = buf(NAND(d, en))  -> PMOS on  when d = 1, oe = 1, seg = 1
*     pull-down gate = buf(NOR(d, enb))  -> NMOS on  when d = 0, oe = 1, seg = 1
*   With oe = 0 (reads) both gates are held off whatever d is: high impedance.
* Ports:
*   pad   inout  vddq domain, the DQ pad
*   vddq  supply 1.2 V I/O supply
*   vss   supply ground
*   d     input  CMOS write data (vddq levels), 1 drives the pad high
*   oe    input  CMOS output enable, 0 = high impedance
*   seg0  input  CMOS enable of segment 0
*   seg1  input  CMOS enable of segment 1
* Sizes (per segment, target 68 ohm, both segments 34 ohm):
*   XMPD nmos w=36u l=0.13u ng=12: Ron*W = 0.73 kohm.um at Vgs = 1.2 V and small Vds
*        (bench run of this kit) -> about 20 ohm; more at the 0.55 V low level.
*   XMPU pmos w=90u l=0.13u ng=18: Ron*W = 1.97 kohm.um -> about 22 ohm.
*   XR   rppd w=2u l=1.45u m=5: per 2 um segment 260*1.45/2 + 35 = 224 ohm, 5 in
*        parallel = 45 ohm; the bench trimmed l so that both segments give 33.4 ohm
*        at the 0.55 V low level; 10 um of width carries 10 mA (limit 1.2 mA/um).
*   last pre-driver inverter N 4u / P 8u: the PMOS gate (about 100 fF) in about
*        30 ps; first inverter N 1u / P 2u (fan-out about 5); NAND/NOR N/P 1u..2u.
* Junction areas and perimeters: as/ad/ps/pd left at 0, the kit model computes them
* from w and ng.
* Measured (schematic, typical corner, bench benches/blocks/pod_wdrv_tb.sp, 2026-12-18):
*   pull-down, both segments: 33.4 / 37.0 / 43.1 ohm at pad 0.55 / 0.88 / 1.2 V;
*   one segment 66.8 / 74.0 ohm at 0.55 / 0.88 V.
*   pull-up, both segments: 37.9 / 35.6 / 34.3 ohm at pad 0.3 / 0.6 / 0.88 V.
*   high impedance (oe = 0): leakage 2.1 nA at 0.55 V (into the pad), 2.4 nA at 1.2 V
*   (out of the pad), the same for d = 0 and 1; 82 nA / 75 nA at 105 C, 0.5 / 0.7 nA
*   at 0 C; pad capacitance of the driver 147 fF at 1 and 2 GHz (drain junctions seen
*   through the series rppd).
*   105 C: pull-down 35.4 / 39.6 ohm at 0.55 / 0.88 V; 0 C: 32.9 / 36.4 ohm.
*   write transient (d 1010 at 2 Gb/s, pad into 40 ohm to vddq and 200 fF): low level
*   0.537 V, high 1.212 V, 20-80 % fall 56 ps / rise 37 ps, 1.17 mA average from vddq.
*   No current from vdd (everything on vddq).
.subckt pod_wdrv pad vddq vss d oe seg0 seg1
XS0 pad vddq vss d oe seg0 pod_wdrv_seg
XS1 pad vddq vss d oe seg1 pod_wdrv_seg
.ends pod_wdrv
