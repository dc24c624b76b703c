* unroll_mux_tgmux: non-inverting 2:1 transmission-gate mux, private part of unroll_mux.
*   y = s ? a : b,  sb must be NOT(s).
* Ports: a, b (in), s, sb (select in, complementary), y (out), vdd, vss.
* Used for the calibration force (s = fsel, static): with fsel = 0 the previous
* decision passes through one always-on TG to the data mux select, so the force adds
* no gate stage to the critical loop.
* Parameters wn, wp: NMOS and PMOS width of each TG (L = 0.13u); the instance lines
* in unroll_mux.spice give the sizes and their reasons.
* as/ad/ps/pd are left at 0: the kit model computes junction areas from w and ng.
.subckt unroll_mux_tgmux a b s sb y vdd vss wn=1u wp=1u
XMan a s  y vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMap a sb y vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XMbn b sb y vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMbp b s  y vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends unroll_mux_tgmux
