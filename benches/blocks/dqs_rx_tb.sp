* dqs_rx_tb: DQS receiver delay, duty cycle and skew from 40-ohm-terminated pads
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/odt40.spice
.include ../../circuits/dqs_rx.spice
.temp 25
.param vdd=1.2 vddq=1.2
* pad levels (low, high); the source behind 40 ohm is 2*V - vddq, which gives these
* levels against the 40 ohm termination to vddq
.param plo=0.55 phi=1.2
.param slo={2*plo - vddq} shi={2*phi - vddq}
vdd vdd 0 {vdd}
vq vddq 0 {vddq}
* strobe sources: 1 GHz, 190 ps 0-100 % ramps (about 150 ps 10-90 %), 40 ohm source
* impedance (the DRAM driver and channel), complementary
vp sp 0 pulse({slo} {shi} 0.2n 190p 190p 310p 1n)
vn sn 0 pulse({shi} {slo} 0.2n 190p 190p 310p 1n)
rsp sp inp 40
rsn sn inn 40
* pads: 200 fF of pad and ESD (kit MIM 11.5u x 11.5u = 200 fF) and the termination
XCPP inp 0 cap_cmim w=11.5u l=11.5u
XCPN inn 0 cap_cmim w=11.5u l=11.5u
vodt en 0 {vdd}
xtp inp vddq 0 en odt40
xtn inn vddq 0 en odt40
* bias: 20 uA into ib from a source with 1 Mohm in parallel
iib vdd ib 20u
rib vdd ib 1meg
xdut inp inn out outb ib vdd 0 dqs_rx
* loads: the dqs_dly input inverter on out, the same as a dummy on outb
XLP1 lo out vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=1
XLN1 lo out 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
XLP2 lob outb vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=1
XLN2 lob outb 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
.control
set num_threads=1
let vm = 0.6
* cases: pad low and high levels; full swing, then +-0.15 V differential at
* common modes 0.875, 0.85 and 0.9 V
let lo = vector(4)
let hi = vector(4)
let lo[0] = 0.55
let hi[0] = 1.2
let lo[1] = 0.8
let hi[1] = 0.95
let lo[2] = 0.775
let hi[2] = 0.925
let lo[3] = 0.825
let hi[3] = 0.975
let tdr = vector(4) * 0 - 1
let tdf = vector(4) * 0 - 1
let dut = vector(4) * 0 - 1
let dutb = vector(4) * 0 - 1
let skw = vector(4) * 0 - 1
let k = 0
while k < 4
  let l = lo[k]
  let h = hi[k]
  alterparam plo = $&l
  alterparam phi = $&h
  reset
  save v(inp) v(inn) v(out) v(outb) i(vdd)
  tran 1p 6n
  let vid = v(inp) - v(inn)
  meas tran dr trig vid val=0 rise=3 targ v(out) val=$&vm rise=3
  meas tran df trig vid val=0 fall=3 targ v(out) val=$&vm fall=3
  meas tran t1 when v(out)=$&vm rise=3
  meas tran t2 when v(out)=$&vm fall=3
  meas tran t3 when v(out)=$&vm rise=4
  meas tran u1 when v(outb)=$&vm fall=3
  meas tran u2 when v(outb)=$&vm rise=3
  meas tran u3 when v(outb)=$&vm fall=4
  meas tran idd avg i(vdd) from=3n to=5n
  let const.tdr[k] = dr
  let const.tdf[k] = df
  let const.dut[k] = (t2 - t1) / (t3 - t1)
  let const.dutb[k] = (u3 - u2) / (u3 - u1)
  let const.skw[k] = u1 - t1
  let ip = -idd * 1e6
  let dps = dr * 1e12
  let fps = df * 1e12
  let dc = (t2 - t1) / (t3 - t1) * 100
  let sk = (u1 - t1) * 1e12
  echo "case $&k pad $&l to $&h V: delay_rise_ps = $&dps delay_fall_ps = $&fps duty_out_pct = $&dc skew_ps = $&sk idd_ua = $&ip"
  destroy
  let k = k + 1
end
setplot const
let dall = vector(8)
let dall[0] = tdr[0]
let dall[1] = tdr[1]
let dall[2] = tdr[2]
let dall[3] = tdr[3]
let dall[4] = tdf[0]
let dall[5] = tdf[1]
let dall[6] = tdf[2]
let dall[7] = tdf[3]
let delay_min_ps = vecmin(dall) * 1e12
let delay_max_ps = vecmax(dall) * 1e12
let delay_spread_ps = delay_max_ps - delay_min_ps
let duty_out_min_pct = vecmin(dut) * 100
let duty_out_max_pct = vecmax(dut) * 100
let duty_outb_min_pct = vecmin(dutb) * 100
let duty_outb_max_pct = vecmax(dutb) * 100
let skew_max_ps = vecmax(abs(skw)) * 1e12
echo "delay_min_ps = $&delay_min_ps"
echo "delay_max_ps = $&delay_max_ps"
echo "delay_spread_ps = $&delay_spread_ps"
echo "duty_out_min_pct = $&duty_out_min_pct"
echo "duty_out_max_pct = $&duty_out_max_pct"
echo "duty_outb_min_pct = $&duty_outb_min_pct"
echo "duty_outb_max_pct = $&duty_outb_max_pct"
echo "skew_max_ps = $&skew_max_ps"
.endc
.end
