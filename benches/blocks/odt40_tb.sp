* odt40_tb: termination resistance, pad capacitance and return loss of odt40
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/odt40.spice
.temp 25
.param vdd=1.2 vddq=1.2
* sources: supply, enable through a 1 kohm source impedance (static control)
vq vddq 0 {vddq}
ven en_s 0 {vdd}
ren en_s en 1k
* pad forced by a DC/AC source through a 1 mohm sense resistor (current = v/1m)
vpad padsrc 0 dc 0.88 ac 1
rsense padsrc pad 1m
* DUT
xdut pad vddq 0 en odt40
.control
set num_threads=1
* R against pad voltage: R = (vddq - vpad)/I, I taken from the source
dc vpad 0.5 1.2 0.01
let ipad = i(vpad)
let rstat = (1.2 - v(pad)) / (ipad + 1e-15)
let rinc = -deriv(v(pad)) / deriv(ipad)
meas dc r_055 find rstat at=0.55
meas dc r_088 find rstat at=0.88
meas dc rinc_055 find rinc at=0.55
meas dc rinc_088 find rinc at=0.88
meas dc rinc_120 find rinc at=1.19
meas dc i_055 find ipad at=0.55
* pad impedance, capacitance and return loss against 40 ohm (termination alone)
op
ac dec 20 1e8 4e9
let zpad = v(pad) / (-i(vpad))
let gam = (zpad - 40) / (zpad + 40)
let rl = -db(gam)
let cpad = imag(1/zpad) / (2*pi*frequency)
meas ac rl_min min rl from=1e8 to=2e9
meas ac rl_01g find rl at=1e8
meas ac rl_2g find rl at=2e9
meas ac cpad_2g find cpad at=2e9
let rpad = real(zpad)
meas ac rpad_2g find rpad at=2e9
* off state: leakage and capacitance with en = 0
alter ven dc=0
dc vpad 0.55 1.2 0.65
let ileak = i(vpad)
print ileak
ac dec 10 1e9 4e9
let zoff = v(pad) / (-i(vpad))
let coff = imag(1/zoff) / (2*pi*frequency)
meas ac coff_2g find coff at=2e9
.endc
.end
