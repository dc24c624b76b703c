* unroll_mux_inv: static CMOS inverter, private part of unroll_mux.
* Ports: a (in), y (out), vdd, vss. Parameters wn, wp: total NMOS and PMOS widths,
* L = 0.13u (shortest lv gate, fastest). Defaults wn = 0.5u, wp = 1u: wp/wn = 2 because
* the lv PMOS gives about 215 uA/um against 480 uA/um for the NMOS (kit process spec).
* The instance lines in unroll_mux.spice set each size with its reason.
* as/ad/ps/pd are left at 0: the kit model computes junction areas from w and ng.
.subckt unroll_mux_inv a y vdd vss wn=0.5u wp=1u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends unroll_mux_inv
