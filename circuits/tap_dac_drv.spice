* tap_dac_drv: low-swing positive-feedback switch driver of tap_dac (one per DAC).
* Topology: NMOS differential pair (inputs sg, sgb) on a cascoded tail of kt DAC unit cells; on each side a
* rppd load to vdd (sets the swing), a cross-coupled PMOS (positive feedback: the side that falls turns on the
* pull-up of the side that rises) and a PMOS pull-up driven by the opposite CMOS input, so the rising side
* leads the falling one and the crossing point of gp/gn sits high: the steering pair is never both off and the
* tail node barely dips, so the cascode stays in saturation.
* Ports: sg, sgb  in, CMOS sign (sg = 1 -> gp high, gn low)
*        gp, gn   out, steering gate levels: high = vdd, low = vdd - 0.50 V
*        vbn, vcas in, the DAC's bias lines;  vdd, vss supplies
* Sizes (parameters as instantiated by tap_dac: kt 32, rl 5.7u, wx 2u, wu 2u):
*   tail kt = 32 units of ib/4: 164 uA at ib = 20.5 uA; the gate lines carry about 20 fF each (31 switch
*     gates, driver devices, 5 fF wire), and 164 uA slews them 0.5 V in about 60 ps.
*   loads rppd 0.5u x 5.7u: 11.4 sq x 260 + 2 x 70 = 3.1 kohm -> swing 164 uA x 3.1 kohm = 0.50 V; the off
*     switch keeps Vgs 0.24 V against 0.73 V for the on switch (about six decades less current).
*   input pair W 4u L 0.13u ng 4: steers the whole tail with CMOS inputs (in triode at the low level).
*   cross-coupled PMOS W 2u and input-driven pull-ups W 2u: strong enough to lead the falling edge, small
*     enough (about 3 fF each) not to load the gate lines.
* Junction areas and perimeters (as/ad/ps/pd) are left at 0 so the kit model computes them from w and ng.
.subckt tap_dac_drv sg sgb gp gn vbn vcas vdd vss kt=32 rl=5.7u wx=2u wu=2u
* cascoded tail: kt unit sources and cascodes of the DAC's own unit
XMt ts vbn vss vss sg13_lv_nmos w=1.5u l=3u ng=1 m={kt}
XMtc tail vcas ts vss sg13_lv_nmos w=2u l=0.5u ng=2 m={kt}
* input pair: sg = 1 pulls gn low (gp stays high)
XMa gn sg tail vss sg13_lv_nmos w=4u l=0.13u ng=4
XMb gp sgb tail vss sg13_lv_nmos w=4u l=0.13u ng=4
* resistive loads set the swing, cross-coupled PMOS give the positive feedback
XRp vdd gp vss rppd w=0.5u l={rl} b=0 m=1
XRn vdd gn vss rppd w=0.5u l={rl} b=0 m=1
XPxp gp gn vdd vdd sg13_lv_pmos w={wx} l=0.13u ng=2
XPxn gn gp vdd vdd sg13_lv_pmos w={wx} l=0.13u ng=2
* fast pull-ups driven by the CMOS inputs: the rising side leads, so the crossing point is high
XPup gp sgb vdd vdd sg13_lv_pmos w={wu} l=0.13u ng=2
XPun gn sg vdd vdd sg13_lv_pmos w={wu} l=0.13u ng=2
.ends tap_dac_drv
