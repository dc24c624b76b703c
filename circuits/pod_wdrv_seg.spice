* pod_wdrv_seg: one 68 ohm segment of pod_wdrv with its pre-drivers (private part)
* See circuits/pod_wdrv.spice for the topology and the sizes with their reasons.
* Ports: pad (inout), vddq, vss (supplies), d, oe, seg (CMOS inputs, vddq levels).
* Junction areas and perimeters: as/ad/ps/pd left at 0 (computed by the kit model).
.subckt pod_wdrv_seg pad vddq vss d oe seg
* enb = NAND(oe, seg)
XA1P enb oe vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1
XA2P enb seg vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1
XA1N enb oe na vss sg13_lv_nmos w=1u l=0.13u ng=1
XA2N na seg vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* en = not enb
XB1P en enb vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1
XB1N en enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* pull-up path: pu1 = NAND(d, en), buffered twice to pug (low = pull-up on)
XC1P pu1 d vddq vddq sg13_lv_pmos w=2u l=0.13u ng=1
XC2P pu1 en vddq vddq sg13_lv_pmos w=2u l=0.13u ng=1
XC1N pu1 d nc vss sg13_lv_nmos w=2u l=0.13u ng=1
XC2N nc en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XD1P pu2 pu1 vddq vddq sg13_lv_pmos w=2u l=0.13u ng=1
XD1N pu2 pu1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XE1P pug pu2 vddq vddq sg13_lv_pmos w=8u l=0.13u ng=2
XE1N pug pu2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* pull-down path: pd1 = NOR(d, enb), buffered twice to pdg (high = pull-down on)
XF1P nf d vddq vddq sg13_lv_pmos w=4u l=0.13u ng=1
XF2P pd1 enb nf vddq sg13_lv_pmos w=4u l=0.13u ng=1
XF1N pd1 d vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XF2N pd1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XG1P pd2 pd1 vddq vddq sg13_lv_pmos w=1u l=0.13u ng=1
XG1N pd2 pd1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XH1P pdg pd2 vddq vddq sg13_lv_pmos w=4u l=0.13u ng=1
XH1N pdg pd2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* output devices, drains at the inner node x
XMPU x pug vddq vddq sg13_lv_pmos w=90u l=0.13u ng=18
XMPD x pdg vss vss sg13_lv_nmos w=36u l=0.13u ng=12
* series rppd bank to the pad
XR pad x vss rppd w=2u l=1.45u b=0 m=5
* estimated wires: pre-driver to output gates 30 um each, inner node 20 um
cw_pug pug vss 6f
cw_pdg pdg vss 6f
cw_x x vss 4f
.ends pod_wdrv_seg
