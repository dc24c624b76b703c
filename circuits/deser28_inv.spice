* deser28_inv: static CMOS inverter, private part of deser28.
* Ports: a (in), y (out), vdd, vss. Parameters wn, wp: NMOS and PMOS widths,
* L = 0.13u. Defaults 0.5u/1u (wp/wn = 2 for the lv PMOS at about half the NMOS
* current per um); the instance lines in deser28.spice give each size with its reason.
* as/ad/ps/pd are left at 0: the kit model computes junction areas from w and ng.
.subckt deser28_inv a y vdd vss wn=0.5u wp=1u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends deser28_inv
