* pod_wdrv_tb: drive impedance, high-impedance leakage and pad capacitance of pod_wdrv
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/pod_wdrv.spice
.include ../../circuits/pod_wdrv_seg.spice
.temp 25
.param vdd=1.2 vddq=1.2
vq vddq 0 {vddq}
* controls through 1 kohm source impedances, 50 ps edges
vd d_s 0 dc 0 pulse(0 {vddq} 0.2n 50p 50p 0.45n 1n)
* (the transient uses the pulse; the dc analyses use the dc value)
rd d_s d 1k
voe oe_s 0 {vddq}
roe oe_s oe 1k
vs0 s0_s 0 {vddq}
rs0 s0_s seg0 1k
vs1 s1_s 0 {vddq}
rs1 s1_s seg1 1k
* pad forced by a source through a 1 mohm sense resistor (40 ohm for the transient)
vpad padsrc 0 dc 0.88 ac 1
rsense padsrc pad 1m
XCPAD pad 0 cap_cmim w=11.5u l=11.5u
* a copy of the pad capacitor on its own source, subtracted from the pad admittance
vpr pref 0 dc 0.88 ac 1
XCREF pref 0 cap_cmim w=11.5u l=11.5u
xdut pad vddq 0 d oe seg0 seg1 pod_wdrv
.control
set num_threads=1
* write transient: d at 2 Gb/s (1010 pattern), pad into 40 ohm to vddq and 200 fF
* (the far end stands in as the bench's termination); rsense is raised to 40 ohm
* and the pad source set to vddq
alter rsense = 40
alter vpad dc=1.2
save v(pad) v(d) i(vq)
tran 1p 4n
meas tran vlo min v(pad) from=1n to=4n
meas tran vhi max v(pad) from=1n to=4n
let v20 = vlo + 0.2 * (vhi - vlo)
let v80 = vlo + 0.8 * (vhi - vlo)
meas tran tf1 when v(pad)=$&v80 fall=2
meas tran tf2 when v(pad)=$&v20 fall=2
meas tran tr1 when v(pad)=$&v20 rise=2
meas tran tr2 when v(pad)=$&v80 rise=2
let tfall_2080_ps = (tf2 - tf1) * 1e12
let trise_2080_ps = (tr2 - tr1) * 1e12
meas tran tpd trig v(d) val=0.6 fall=2 targ v(pad) val=0.875 fall=2
meas tran iq avg i(vq) from=1n to=3n
echo "pad_low_v = $&vlo"
echo "pad_high_v = $&vhi"
echo "tfall_2080_ps = $&tfall_2080_ps"
echo "trise_2080_ps = $&trise_2080_ps"
alter rsense = 1m
save all
* pull-down (d = 0), both segments: R = vpad / I
alter vd dc=0
dc vpad 0.3 1.2 0.01
let ipd = i(vpad)
let rpd = v(pad) / (-ipd + 1e-15)
meas dc rpd_055 find rpd at=0.55
meas dc rpd_088 find rpd at=0.88
meas dc rpd_120 find rpd at=1.2
* pull-down, segment 0 alone
alter vs1 dc=0
dc vpad 0.3 1.2 0.01
let rpd1 = v(pad) / (-i(vpad) + 1e-15)
meas dc rpd1seg_055 find rpd1 at=0.55
meas dc rpd1seg_088 find rpd1 at=0.88
alter vs1 dc=1.2
* pull-up (d = 1): R = (vddq - vpad) / I
alter vd dc=1.2
dc vpad 0.0 1.1 0.01
let rpu = (1.2 - v(pad)) / (i(vpad) + 1e-15)
meas dc rpu_030 find rpu at=0.3
meas dc rpu_060 find rpu at=0.6
meas dc rpu_088 find rpu at=0.88
* high impedance (oe = 0): leakage with d = 0 and d = 1, and the driver's pad
* capacitance (the 200 fF pad capacitor is subtracted)
alter voe dc=0
alter vd dc=0
dc vpad 0.55 1.2 0.65
let ilk0 = i(vpad)
meas dc ileak_d0_055 find ilk0 at=0.55
meas dc ileak_d0_120 find ilk0 at=1.2
alter vd dc=1.2
dc vpad 0.55 1.2 0.65
let ilk1 = i(vpad)
meas dc ileak_d1_055 find ilk1 at=0.55
meas dc ileak_d1_120 find ilk1 at=1.2
alter vpad dc=0.88
ac dec 10 1e8 4e9
let zoff = v(pad) / (-i(vpad))
let coff = (imag(1/zoff) - imag(-i(vpr))) / (2*pi*frequency)
meas ac cpad_hiz_1g find coff at=1e9
meas ac cpad_hiz_2g find coff at=2e9
.endc
.end
