* tap_dac_drv: switch driver of tap_dac (one per DAC), low-swing positive-feedback or static CMOS.
* Topology: NMOS differential pair (inputs sg, sgb) on a cascoded tail of kt DAC unit cells; on each side a
* rppd load to vdd through a PMOS switch (sets the swing), a cross-coupled PMOS (positive feedback: the side
* that falls turns on the pull-up of the side that rises) and a PMOS pull-up driven by the opposite CMOS
* input, so the rising side leads the falling one and the crossing point of gp/gn sits high: the steering
* pair is never both off and the tail node barely dips, so the cascode stays in saturation.
* Static mode (st = 1, for a sign that does not toggle, the h1 DACs): the tail cascode's gate is switched to
* vss (no tail current), the loads are cut off by their PMOS switches and the tail node is pulled to vss, so
* the input pair and the pull-ups give full CMOS levels (gp = sg, gn = sgb) and the driver draws no current.
* Ports: sg, sgb  in, CMOS sign (sg = 1 -> gp high, gn low)
*        st       in, CMOS, static: 0 = low-swing dynamic driver (h2), 1 = static CMOS levels, no current (h1)
*        gp, gn   out, steering gate levels: dynamic high = vdd, low = vdd - 0.50 V; static vdd / vss
*        vbn, vcas in, the DAC's bias lines;  vdd, vss supplies
* Sizes (parameters as instantiated by tap_dac: kt 80, rl 8u, wx 2u, wu 2u):
*   tail kt = 80 units of ib/16: 100 uA at ib = 20 uA; the gate lines carry about 12 fF each (63 units of
*     switch gate, 2.55 um a side, driver devices, 5 fF wire), and 100 uA slews them 0.5 V in about 60 ps.
*   loads rppd 0.5u x 8u: 16 sq x 260 + 2 x 70 = 4.3 kohm, plus about 0.5 kohm of PMOS switch (W 2u, Vsg 1.2 V)
*     -> swing 100 uA x 4.8 kohm = 0.48 V; the off switch keeps Vgs 0.2 V against 0.7 V for the on one.
*   input pair W 4u L 0.13u ng 4: steers the whole tail with CMOS inputs (in triode at the low level) and, in
*     static mode, pulls the low side to vss through the tail pull-down (W 1u).
*   cross-coupled PMOS W 2u and input-driven pull-ups W 2u: strong enough to lead the falling edge, small
*     enough (about 3 fF each) not to load the gate lines.
*   mode switches (cascode gate transmission gate, pull-down, inverter) at minimum size: static.
* Junction areas and perimeters (as/ad/ps/pd) are left at 0 so the kit model computes them from w and ng.
.subckt tap_dac_drv sg sgb st gp gn vbn vcas vdd vss kt=80 rl=8u wx=2u wu=2u
* mode logic: stb = not st
XMsi_p stb st vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMsi_n stb st vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* tail cascode gate: vcas while st = 0, vss while st = 1
XMtg_n vcas stb gt vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMtg_p vcas st gt vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgoff gt st vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* cascoded tail: kt unit sources and cascodes of the DAC's own unit
XMt ts vbn vss vss sg13_lv_nmos w=1u l=6u ng=1 m={kt}
XMtc tail gt ts vss sg13_lv_nmos w=1u l=0.5u ng=2 m={kt}
* static mode: the tail node to vss
XMtd tail st vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* input pair: sg = 1 pulls gn low (gp stays high)
XMa gn sg tail vss sg13_lv_nmos w=4u l=0.13u ng=4
XMb gp sgb tail vss sg13_lv_nmos w=4u l=0.13u ng=4
* resistive loads through PMOS switches (on while st = 0) set the swing
XPlp rp st vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XPln rn st vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XRp rp gp vss rppd w=0.5u l={rl} b=0 m=1
XRn rn gn vss rppd w=0.5u l={rl} b=0 m=1
* cross-coupled PMOS give the positive feedback
XPxp gp gn vdd vdd sg13_lv_pmos w={wx} l=0.13u ng=2
XPxn gn gp vdd vdd sg13_lv_pmos w={wx} l=0.13u ng=2
* fast pull-ups driven by the CMOS inputs: the rising side leads, so the crossing point is high
XPup gp sgb vdd vdd sg13_lv_pmos w={wu} l=0.13u ng=2
XPun gn sg vdd vdd sg13_lv_pmos w={wu} l=0.13u ng=2
.ends tap_dac_drv
