* bias_gen_tb: output currents of bias_gen into diode-connected NMOS loads, and output compliance
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/bias_gen.spice
.temp 25
.param vdd=1.2 vddq=1.2

* ---- sources ----
vdd vdd 0 {vdd}
vbb vbb 0 {vdd}
* reference: 20 uA into iref, 1 Mohm in parallel
iref vbb irefx 20u
rref vbb irefx 1meg

* ---- DUT ----
XDUT irefx gm h1 h2 tr dq vdd 0 bias_gen

* ---- loads: diode-connected NMOS like the blocks' (5 uA units of W 1.5u L 3u), 0 V ammeters ----
* gm, core, dqs: one 20 uA diode (4 units), about 0.47 V
vmgm gm lgm 0
XLgm lgm lgm 0 0 sg13_lv_nmos w=1.5u l=3u ng=1 m=4
vmdq dq ldq 0
XLdq ldq ldq 0 0 sg13_lv_nmos w=1.5u l=3u ng=1 m=4
* h2: the tap_dac input stack (rppd over a 16-unit cascode over a 16-unit source), about 0.66 V
vmh2 h2 lh2 0
XRh2 lh2 bh2 0 rppd w=0.5u l=22u b=0 m=1
XMh2c bh2 lh2 nh2 0 sg13_lv_nmos w=1u l=0.5u ng=2 m=16
XMh2s nh2 bh2 0 0 sg13_lv_nmos w=1u l=6u ng=1 m=16
* h1: four tap_dac input stacks in parallel (60 uA), about 0.57 V
vmh1 h1 lh1 0
XRh1 lh1 bh1 0 rppd w=0.5u l=22u b=0 m=4
XMh1c bh1 lh1 nh1 0 sg13_lv_nmos w=1u l=0.5u ng=2 m=64
XMh1s nh1 bh1 0 0 sg13_lv_nmos w=1u l=6u ng=1 m=64
* trim: four trim_dac input stacks in parallel (80 uA; 14 units each), about 0.65 V
vmtr tr ltr 0
XRtr ltr btr 0 rppd w=0.5u l=22u b=0 m=4
XMtrc btr ltr ntr 0 sg13_lv_nmos w=1.15u l=0.5u ng=2 m=56
XMtrs ntr btr 0 0 sg13_lv_nmos w=1.15u l=6u ng=1 m=56

* ---- second DUT: outputs on voltage sources for the compliance sweep ----
iref2 vbb iref2 20u
rref2 vbb iref2 1meg
vo_gm o_gm 0 0.6
vo_h1 o_h1 0 0.6
XD2 iref2 o_gm o_h1 o2_h2 o2_tr o2_dq vbb 0 bias_gen
XL2h2 o2_h2 o2_h2 0 0 sg13_lv_nmos w=1.5u l=3u ng=1 m=4
XL2tr o2_tr o2_tr 0 0 sg13_lv_nmos w=1.5u l=3u ng=1 m=16
XL2dq o2_dq o2_dq 0 0 sg13_lv_nmos w=1.5u l=3u ng=1 m=4

.control
set num_threads=1
op
let i_gm = i(vmgm) * 1e6
let i_h1 = i(vmh1) * 1e6
let i_h2 = i(vmh2) * 1e6
let i_tr = i(vmtr) * 1e6
let i_dq = i(vmdq) * 1e6
let i_vdd = -i(vdd) * 1e6
let i_refin = (v(vbb) - v(irefx)) / 1e6 * 1e6 + 20
echo "iref_in_uA = $&i_refin"
echo "ib_gm_uA = $&i_gm"
echo "ib_h1_uA = $&i_h1"
echo "ib_h2_uA = $&i_h2"
echo "ib_trim_uA = $&i_tr"
echo "ib_dqs_uA = $&i_dq"
echo "idd_vdd_uA = $&i_vdd"
let v_gm = v(gm)
let v_h1 = v(h1)
let v_h2 = v(h2)
let v_tr = v(tr)
let v_iref = v(irefx)
let v_pb = v(xdut.pb)
let v_pc = v(xdut.na)
let v_px = v(xdut.px)
echo "v_ib_gm = $&v_gm  v_ib_h1 = $&v_h1  v_ib_h2 = $&v_h2  v_ib_trim = $&v_tr  v_iref = $&v_iref  v_pb = $&v_pb  v_pc = $&v_pc  v_px = $&v_px"
* compliance: ib_gm and ib_h1 outputs swept on voltage sources
dc vo_gm 0.2 1.0 0.01
let igm = -i(vo_gm)
meas dc igm_045 find igm at=0.45
meas dc igm_060 find igm at=0.60
meas dc igm_070 find igm at=0.70
meas dc igm_080 find igm at=0.80
let c_070 = (igm_070 / igm_045 - 1) * 100
let c_080 = (igm_080 / igm_045 - 1) * 100
echo "ib_gm_change_0p45_to_0p70V_pct = $&c_070"
echo "ib_gm_change_0p45_to_0p80V_pct = $&c_080"
.endc
.end
