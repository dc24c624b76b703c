* dqs_dly_tb: delay against code of dqs_dly (all 64 codes), clke/clko skew and duty cycle
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/dqs_dly_bank.spice
.include ../../circuits/dqs_dly_stage.spice
.include ../../circuits/dqs_dly.spice
.temp 25
.param vdd=1.2 vddq=1.2
.param vmid={vdd/2}
vdd vdd 0 {vdd}
* 1 GHz strobe: pulse source with 50 ps edges and 200 ohm source impedance into a real
* CMOS inverter (N 1.5u / P 3.3u, the size of the dqs_rx output inverter); in is the
* inverter output, so src is the inverse of in.
vsrc src 0 pulse({vdd} 0 0.2n 50p 50p 0.45n 1n)
rsrc src srcr 200
XDP in srcr vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=1
XDN in srcr 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
* code bits through 1 kohm source impedances (static in each run)
vc0 c0s 0 0
vc1 c1s 0 0
vc2 c2s 0 0
vc3 c3s 0 0
vc4 c4s 0 0
vc5 c5s 0 0
rc0 c0s d0 1k
rc1 c1s d1 1k
rc2 c2s d2 1k
rc3 c3s d3 1k
rc4 c4s d4 1k
rc5 c5s d5 1k
xdut in d0 d1 d2 d3 d4 d5 clke clko vdd 0 dqs_dly
* loads: the byte on each clock: eight DQ bits' clock inputs, each as its kit MIM equivalent
* at the typical corner (8.0u x 8.0u = 97.3 fF, benches/strobe.tcl strobe::load), and the
* 240 fF wire along the byte that dqs_path estimates
XCLE clke 0 cap_cmim w=8u l=8u m=8
XCLO clko 0 cap_cmim w=8u l=8u m=8
CWE clke 0 240f
CWO clko 0 240f
.control
set num_threads=1
let vh = 1.2
let vm = 0.6
* the vectors start at -1: a code whose measures fail keeps -1 and shows in the steps
let dly = vector(64) * 0 - 1
let skr = vector(64) * 0 - 1
let skf = vector(64) * 0 - 1
let duty = vector(64) * 0 - 1
let idd = vector(64) * 0 - 1
let code = 0
while code < 64
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4) % 2
  let b3 = floor(code / 8) % 2
  let b4 = floor(code / 16) % 2
  let b5 = floor(code / 32) % 2
  let v0 = b0 * vh
  let v1 = b1 * vh
  let v2 = b2 * vh
  let v3 = b3 * vh
  let v4 = b4 * vh
  let v5 = b5 * vh
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  alter vc3 dc = $&v3
  alter vc4 dc = $&v4
  alter vc5 dc = $&v5
  save v(in) v(clke) v(clko) i(vdd)
  tran 2p 7.6n
  * delay of the 4th clke rising edge after the 4th rising edge of in (steady state)
  meas tran td trig v(in) val=$&vm rise=4 targ v(clke) val=$&vm rise=4
  * skew at the two crossings: clke rising against clko falling, and the reverse
  meas tran tsr trig v(clko) val=$&vm fall=4 targ v(clke) val=$&vm rise=4
  meas tran tsf trig v(clko) val=$&vm rise=4 targ v(clke) val=$&vm fall=4
  meas tran tre when v(clke)=$&vm rise=4
  meas tran tfe when v(clke)=$&vm fall=4
  meas tran tre2 when v(clke)=$&vm rise=5
  * supply current over two strobe periods (includes the bench's driving inverter)
  meas tran iav avg i(vdd) from=5.5n to=7.5n
  let const.idd[code] = -iav
  let const.dly[code] = td
  let const.skr[code] = tsr
  let const.skf[code] = tsf
  let const.duty[code] = (tfe - tre) / (tre2 - tre)
  let dps = td * 1e12
  echo "code $&code delay_ps = $&dps"
  destroy
  let code = code + 1
end
* duty cycle of the bench's own input (the driving inverter), for reference
tran 2p 4n
meas tran tri when v(in)=$&vm rise=2
meas tran tfi when v(in)=$&vm fall=2
meas tran tri2 when v(in)=$&vm rise=3
let duty_in = (tfi - tri) / (tri2 - tri)
echo "duty_in = $&duty_in"
setplot const
let steps = dly[1,63] - dly[0,62]
let step_max_ps = vecmax(steps) * 1e12
let step_min_ps = vecmin(steps) * 1e12
let range_ps = (dly[63] - dly[0]) * 1e12
let delay_code0_ps = dly[0] * 1e12
let delay_code63_ps = dly[63] * 1e12
let skew_max_ps = max(vecmax(abs(skr)), vecmax(abs(skf))) * 1e12
let duty_min = vecmin(duty)
let duty_max = vecmax(duty)
echo "delay_code0_ps = $&delay_code0_ps"
echo "delay_code63_ps = $&delay_code63_ps"
echo "range_ps = $&range_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "skew_max_ps = $&skew_max_ps"
echo "duty_clke_min = $&duty_min"
echo "duty_clke_max = $&duty_max"
let idd_code0_ua = idd[0] * 1e6
let idd_code63_ua = idd[63] * 1e6
echo "idd_code0_ua = $&idd_code0_ua"
echo "idd_code63_ua = $&idd_code63_ua"
.endc
.end
