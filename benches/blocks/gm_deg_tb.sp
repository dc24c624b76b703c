* gm_deg_tb: DC transfer, gain compression, ac bandwidth and a 2 Gb/s step of gm_deg into dfe_core
* The load is dfe_core itself (500 ohm summing loads, four slicer inputs) plus 10 fF for the h2 tap_dac
* on each summing node; the clocks are held (clke low: slicers 0, 1 in reset; clko high: 2, 3 evaluated).
* The output currents are read through 0 V sources between gm_deg and the summing nodes:
* idiff = i(outn drain) - i(outp drain) sign-corrected so that it rises with v(inp) - v(inn).
* Two DC sweeps of vd = v(inp) - v(inn) over +-0.35 V: (1) inn held at VREF and inp moving (the use in
* dq_bit), (2) both inputs moving symmetrically about VREF. Compression at +-0.35 V is
* idiff(vd) / (gm0 vd) - 1, with gm0 the slope at vd = 0.
* Then ac into the loads (flat_300m_pct: the gain at 300 MHz against the DC gain, which holds the
* input dividers' capacitive ratio to their resistive one; cin: the input capacitance on the pad
* side) and a pad step. The corner is set by editing the .lib lines, .temp and the vdd/vddq
* parameters; VREF follows vddq.
* Figures (schematic, typical as written here: tt / res_typ / cap_typ, 1.2 V, 25 C; `tclsh
* scripts/spice_run.tcl benches/blocks/gm_deg_tb.sp RUNDIR`, 2026-12-22, commit 5215444, 27 CPU s):
*   operating point: summing nodes 0.979 V, 883 uA through the loads, 2020 uA from vdd in all
*   Gm at vd = 0 1.020 mS; v(sump) - v(sumn) / vd 0.510 V/V
*   inn at VREF, vd = -0.35 / +0.35 V: large-signal gain -0.9 / -1.2 %, incremental Gm -3.0 / -3.8 %
*   symmetric inputs: -1.0 / -1.0 %, incremental Gm -3.1 / -3.0 %
*   ac into the loads: -5.86 dB at 10 MHz, -3 dB at 10.7 GHz; against 10 MHz +0.43 dB at 1 GHz,
*     +1.32 at 3.16 GHz, -2.58 at 10 GHz; the gain at 300 MHz against DC -0.4 %
*   input capacitance at inp 169 fF at 1 GHz, 170 fF at 2 GHz
*   pad step 329 mV, 10-90 % 45 ps, within 1 % 51 ps after the input edge's midpoint, -0.5 % left at 1 UI
* These are circuits/gm_deg.spice's typical figures (this deck, 2026-12-19, dfe_core then with its bias
* pin wired) to their last digit but four: the incremental Gm at +0.35 V -3.8 % (-3.7 then), the gain at
* 300 MHz -0.4 % (-0.5), -2.6 dB at 10 GHz (-2.7) and the step's 45 / 51 ps (46 / 52). Cause not
* checked; dfe_core, the load here, has changed since (the slicers' latch and reset on 2026-12-20, the
* unused bias diode removed).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/gm_deg.spice
.include ../../circuits/dfe_core_strongarm.spice
.include ../../circuits/dfe_core.spice
.temp 25
.param vdd=1.2 vddq=1.2
* VREF at code 31 of its 6-bit code at this corner's VDDQ (docs/blocks.md): 0.887 V at 1.2 V,
* 0.843 V at 1.14 V, 0.932 V at 1.26 V
.param vref={vddq*(0.600+0.0045*31)} sym=0

* ---- sources ----
vdd vdd 0 {vdd}
* gm_deg's bias current, 20 uA, 1 Mohm source impedance (dfe_core has no bias input)
iibg 0 ibg 20u
ribg ibg 0 1meg
* clocks held: clke low, clko high, through real inverters
vck cki0 0 {vdd}
vckb ckib0 0 0
rck cki0 cki 50
rckb ckib0 ckib 50
xie1 clke cki vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xie2 clke cki 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xio1 clko ckib vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xio2 clko ckib 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
* input: vd source (DC sweep, ac 1) split onto the two sides by bench expressions (sym=0: inn at VREF)
vd vdn 0 dc 0 ac 1
bp padp 0 v = {vref} + v(vdn)*(1-0.5*{sym})
bn padn 0 v = {vref} - v(vdn)*0.5*{sym}
* the step: a pad pulse added on the inp side, 0.55 V to 1.2 V with 60 ps edges (2 Gb/s: 500 ps UI)
vstep inp0 padp dc 0 pulse(0 0.65 1n 60p 60p 1.94n 4n)
rpad inp0 inp 50
rvref padn inn 50

* ---- DUT ----
xgm inp inn outp outn ibg 0 vdd 0 gm_deg
vmp sump outp 0
vmn sumn outn 0

* ---- loads: dfe_core and the h2 tap_dac capacitance ----
xcore sump sumn j0p j0n j1p j1n j2p j2n j3p j3n clke clko q0 q1 q2 q3 vdd 0 dfe_core
xcsp sump 0 cap_cmim w=2.5u l=2.5u
xcsn sumn 0 cap_cmim w=2.5u l=2.5u
* jk ports: two DAC outputs of about 10 fF each
xcj0p j0p 0 cap_cmim w=3.6u l=3.6u
xcj0n j0n 0 cap_cmim w=3.6u l=3.6u
xcj1p j1p 0 cap_cmim w=3.6u l=3.6u
xcj1n j1n 0 cap_cmim w=3.6u l=3.6u
xcj2p j2p 0 cap_cmim w=3.6u l=3.6u
xcj2n j2n 0 cap_cmim w=3.6u l=3.6u
xcj3p j3p 0 cap_cmim w=3.6u l=3.6u
xcj3n j3n 0 cap_cmim w=3.6u l=3.6u
xcq0 q0 0 cap_cmim w=1.8u l=1.8u
xcq1 q1 0 cap_cmim w=1.8u l=1.8u
xcq2 q2 0 cap_cmim w=1.8u l=1.8u
xcq3 q3 0 cap_cmim w=1.8u l=1.8u

.control
set num_threads=1
let run = 0
let gain0_dc = 0
op
let vsump_v = v(sump)
let vsumn_v = v(sumn)
let vs1_v = v(xgm.s1)
let igm_ua = (i(vmp)+i(vmn))*1e6
let idd_ua = -i(vdd)*1e6
print vsump_v vsumn_v vs1_v igm_ua idd_ua
while run < 2
  if run = 1
    alterparam sym=1
    reset
  end
  dc vd -0.35 0.35 0.005
  * current into outp minus current into outn (the 0 V sources carry it from sum to out):
  * a larger drain current on the inp side (outn) gives a positive idiff
  let idiff = i(vmn) - i(vmp)
  let gm = deriv(idiff)
  let gm0_ms = 0
  let gmn_ms = 0
  let gmp_ms = 0
  let ineg = 0
  let ipos = 0
  meas dc gm0_ms find gm at=0
  meas dc ineg find idiff at=-0.35
  meas dc ipos find idiff at=0.35
  meas dc gmn_ms find gm at=-0.35
  meas dc gmp_ms find gm at=0.35
  let comp_neg_pct = (ineg/(gm0_ms*(-0.35)) - 1)*100
  let comp_pos_pct = (ipos/(gm0_ms*0.35) - 1)*100
  let gm_end_neg_pct = (gmn_ms/gm0_ms - 1)*100
  let gm_end_pos_pct = (gmp_ms/gm0_ms - 1)*100
  let gm0_ms = gm0_ms*1000
  let vsd = v(sump)-v(sumn)
  let dvsd = deriv(vsd)
  let gain0 = 0
  meas dc gain0 find dvsd at=0
  let sweep = run
  if run = 0
    let const.gain0_dc = gain0
  end
  print sweep
  print gm0_ms gain0 comp_neg_pct comp_pos_pct gm_end_neg_pct gm_end_pos_pct
  let run = run + 1
end
alterparam sym=0
reset
ac dec 40 10meg 40g
let h = v(sump)-v(sumn)
let hdb = db(h)
let h0_db = 0
meas ac h0_db find hdb at=10meg
let hm3 = h0_db - 3
let f3db_ghz = 0
meas ac f3db_ghz when hdb=$&hm3 fall=1
let f3db_ghz = f3db_ghz/1e9
print h0_db f3db_ghz
print hdb[40] hdb[60] hdb[80] hdb[100] hdb[120] hdb[140]
* gain at 300 MHz against the DC gain (gain0 of the sweep with inn at VREF): the input dividers'
* resistive (DC) and capacitive (high-frequency) ratios must agree
let hmag = mag(h)
let h300 = 0
meas ac h300 find hmag at=300meg
let flat_300m_pct = (h300/gain0_dc - 1)*100
* the transconductor's input capacitance at the pad side, from the current through rpad
let yin = (v(inp0) - v(inp))/50/v(inp)
let cin = imag(yin)/(2*pi*frequency)
let cin_1g_ff = 0
let cin_2g_ff = 0
meas ac cin_1g_ff find cin at=1g
meas ac cin_2g_ff find cin at=2g
let cin_1g_ff = cin_1g_ff*1e15
let cin_2g_ff = cin_2g_ff*1e15
print flat_300m_pct cin_1g_ff cin_2g_ff
* step: pad from 0.55 V to 1.2 V (inn at VREF), VREF side static
alter vd dc = -0.337
tran 1p 4n
let vsd = v(sump)-v(sumn)
let vlo = 0
let vhi = 0
meas tran vlo avg vsd from=0.8n to=0.95n
meas tran vhi avg vsd from=2.8n to=2.95n
let v10 = vlo + 0.1*(vhi-vlo)
let v90 = vlo + 0.9*(vhi-vlo)
let v99 = vlo + 0.99*(vhi-vlo)
let t10 = 0
let t90 = 0
let t99 = 0
meas tran t10 when vsd=$&v10 rise=1 from=1n
meas tran t90 when vsd=$&v90 rise=1 from=1n
meas tran t99 when vsd=$&v99 rise=1 from=1n
let rise_10_90_ps = (t90-t10)*1e12
let settle_1pct_ps = (t99-1.03n)*1e12
let vend = 0
meas tran vend find vsd at=1.53n
let err_at_1ui_pct = (vhi-vend)/(vhi-vlo)*100
let step_mv = (vhi-vlo)*1000
print step_mv rise_10_90_ps settle_1pct_ps err_at_1ui_pct
.endc
.end
