* trim_port_tb: compliance of one slicer port with the full trim beside the full h1 (slow corner)
* One StrongARM slicer of dfe_core (circuits/dfe_core_strongarm.spice), clocked at 1 GHz, its inputs
* from bench sources through 500 ohm rppd (the summing nodes' own loads), its decision loaded as by
* unroll_mux. On its jkn port (xn) sink, together, a real 6-bit tap_dac at code 63 (sign 1, the static
* driver, as the +h1 slicers' h1 DACs in dq_bit) and a real trim_dac at full code with s = 0 (its
* outn): the largest current the port carries. Its jkp port carries the trim's other bleed and the
* h1 DAC's off side. The differential input toggles +-350 mV every 2 ns so that the slicer decides
* both ways (the full h1 and the full trim together move its threshold by roughly 200 mV at the slow
* corner, from the taps bench's and the reach figures). Beside them, a second tap_dac and trim_dac of
* the same codes with their outputs on a 0.9 V bench source give the static currents.
* The h1 DACs take fsw = 8 as in circuits/dq_eq.spice.
* Bias as bias_gen delivers to one DAC: 25 uA into tap_dac's ib and 20 uA into trim_dac's ib, each
* with 1 Mohm in parallel.
* Printed: the port's lowest and highest voltage in the clocked window; the h1 and trim currents
* through the port (average over 20 ns) against their static values (per cent); the lowest voltage of
* each DAC's largest cell's source node (ns, top of the long-L source) and cascode drain (tail); the
* least drain-source of every cell's cascode of both DACs over the window; both integration nodes'
* distance below vdd 40 ps before a rising clock edge; each DAC's knee: the output voltage at which its
* static current is 1 % below its value at 1.0 V (a DC sweep of the copies' output source), and the
* port's margin above the higher knee.
* Run at the slow corner on 2026-12-20 (schematic; tap_dac with fsw = 8 and its rppd 17u, trim_dac with
* switches twice the previous widths and its rppd 19u): port 0.517 to 0.518 V, h1 99.97 uA (static 100.09,
* -0.11 %), trim 92.00 uA (static 92.10, -0.11 %); cascode drain-source at least 0.162 0.152 0.135 0.135
* 0.135 0.135 V (tap_dac cells 0..5) and 0.132 0.139 0.126 0.126 0.126 V (trim_dac cells 0..4); knees 0.370 V
* (tap_dac) and 0.359 V (trim_dac), port 147 mV above the higher; integration nodes 7 mV (xpi) and 202 mV
* (xni, the loaded side) below vdd 40 ps before the edge; q high half the time. The same with the previous
* DACs (fsw = 1, rppd 22u): port 0.518 V, MSB cascodes 32 mV (tap_dac) and 62 mV (trim_dac); with fsw = 8 and
* 22u alone: 84 to 107 mV (tap_dac). Typical and fast not run.
*   ngspice -b trim_port_tb.sp   (run from a folder two levels below the project's root, e.g.
*   build/<name>/, with the kit's .spiceinit there and PDK=ihp-sg13g2)
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include ../../circuits/dfe_core_strongarm.spice
.include ../../circuits/tap_dac.spice
.include ../../circuits/trim_dac.spice
.temp 105
.param vdd=1.14 vcm=0.98 vdif=0.7

vdd vdd 0 {vdd}
vss vss 0 0
vbb vbb 0 {vdd}
* bias currents as from bias_gen (one DAC's share), 1 Mohm in parallel
iih vbb ibh 25u
rih vbb ibh 1meg
iit vbb ibt 20u
rit vbb ibt 1meg
iih2 vbb ibh2 25u
rih2 vbb ibh2 1meg
iit2 vbb ibt2 20u
rit2 vbb ibt2 1meg
* control levels through 1 kohm
vhi hi 0 {vdd}
rhi hi ctl1 1k
rlo vss ctl0 1k

* inputs: +-vdif differential around vcm, toggling every 2 ns, 50 ps edges, through 500 ohm rppd
vinp sp 0 pulse({vcm+vdif/2} {vcm-vdif/2} 1.9n 50p 50p 1.95n 4n)
vinn sn 0 pulse({vcm-vdif/2} {vcm+vdif/2} 1.9n 50p 50p 1.95n 4n)
xrp sp inp vss rppd w=2u l=3.6u b=0 m=1
xrn sn inn vss rppd w=2u l=3.6u b=0 m=1
* 1 GHz clock, 50 ps edges, 50 ohm, into a real inverter; the other slicer's tail and reset as 10 fF
vck ckin 0 pulse({vdd} 0 0.2n 50p 50p 450p 1n)
rck ckin cki 50
xi1 clk cki vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xi2 clk cki 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xcl clk 0 cap_cmim w=2.5u l=2.5u

* the slicer; its decision loaded as by unroll_mux and 5 um of wire (about 13 fF)
xs inp inn jp jn clk q vdd vss dfe_core_strongarm
xcq q 0 cap_cmim w=2.9u l=2.9u
* jk wires of dq_bit: 3 fF each
cwp jp 0 3f
cwn jn 0 3f

* h1 tap_dac, code 63, sign 1 (sinks from its outp = jn), static driver (st = 1)
xh1 ctl1 ctl0 ctl1 ctl1 ctl1 ctl1 ctl1 ctl1 ctl1 jnh jp ibh vdd vss tap_dac fsw=8
vmh jn jnh 0
* trim_dac, full magnitude, s = 0 (sinks from its outn = jn)
xtr ctl0 ctl1 ctl1 ctl1 ctl1 ctl1 jp jnt ibt vdd vss trim_dac
vmt jn jnt 0

* static copies: outputs on 0.9 V
vsth sth 0 0.9
vsto sto 0 0.9
xh1r ctl1 ctl0 ctl1 ctl1 ctl1 ctl1 ctl1 ctl1 ctl1 sth sto ibh2 vdd vss tap_dac fsw=8
vstt stt 0 0.9
vstu stu 0 0.9
xtrr ctl0 ctl1 ctl1 ctl1 ctl1 ctl1 stu stt ibt2 vdd vss trim_dac

.control
set num_threads=1
tran 5p 30n 0 10p
meas tran vjn_min min v(jn) from=10n to=30n
meas tran vjn_max max v(jn) from=10n to=30n
meas tran vjp_min min v(jp) from=10n to=30n
meas tran ih avg i(vmh) from=10n to=30n
meas tran it avg i(vmt) from=10n to=30n
meas tran ih_st avg i(vsth) from=10n to=30n
meas tran it_st avg i(vstt) from=10n to=30n
meas tran nsh_min min v(xh1.xc5.ns) from=10n to=30n
meas tran tlh_min min v(xh1.xc5.tail) from=10n to=30n
meas tran nst_min min v(xtr.xc4.ns) from=10n to=30n
meas tran tlt_min min v(xtr.xc4.tail) from=10n to=30n
meas tran xpi_max max v(xs.xpi) from=10n to=30n
meas tran xni_max max v(xs.xni) from=10n to=30n
meas tran qavg avg v(q) from=10n to=30n
let dsh0 = v(xh1.xc0.tail)-v(xh1.xc0.ns)
meas tran vcash0 min dsh0 from=10n to=30n
let dsh1 = v(xh1.xc1.tail)-v(xh1.xc1.ns)
meas tran vcash1 min dsh1 from=10n to=30n
let dsh2 = v(xh1.xc2.tail)-v(xh1.xc2.ns)
meas tran vcash2 min dsh2 from=10n to=30n
let dsh3 = v(xh1.xc3.tail)-v(xh1.xc3.ns)
meas tran vcash3 min dsh3 from=10n to=30n
let dsh4 = v(xh1.xc4.tail)-v(xh1.xc4.ns)
meas tran vcash4 min dsh4 from=10n to=30n
let dsh5 = v(xh1.xc5.tail)-v(xh1.xc5.ns)
meas tran vcash5 min dsh5 from=10n to=30n
let dst0 = v(xtr.xc0.tail)-v(xtr.xc0.ns)
meas tran vcast0 min dst0 from=10n to=30n
let dst1 = v(xtr.xc1.tail)-v(xtr.xc1.ns)
meas tran vcast1 min dst1 from=10n to=30n
let dst2 = v(xtr.xc2.tail)-v(xtr.xc2.ns)
meas tran vcast2 min dst2 from=10n to=30n
let dst3 = v(xtr.xc3.tail)-v(xtr.xc3.ns)
meas tran vcast3 min dst3 from=10n to=30n
let dst4 = v(xtr.xc4.tail)-v(xtr.xc4.ns)
meas tran vcast4 min dst4 from=10n to=30n
meas tran xpi_pre find v(xs.xpi) at=29.16n
meas tran xni_pre find v(xs.xni) at=29.16n
let ih_ua = ih * 1e6
let it_ua = it * 1e6
let ihs_ua = -ih_st * 1e6
let its_ua = -it_st * 1e6
let dh_pct = (ih_ua / ihs_ua - 1) * 100
let dt_pct = (it_ua / its_ua - 1) * 100
let qfrac = qavg / v(vdd)[0]
echo "port_jn_min_V = $&vjn_min  port_jn_max_V = $&vjn_max  port_jp_min_V = $&vjp_min"
echo "h1_port_uA = $&ih_ua  h1_static_uA = $&ihs_ua  h1_change_pct = $&dh_pct"
echo "trim_port_uA = $&it_ua  trim_static_uA = $&its_ua  trim_change_pct = $&dt_pct"
echo "h1_msb_cell_ns_min_V = $&nsh_min  h1_msb_cell_tail_min_V = $&tlh_min"
echo "trim_msb_cell_ns_min_V = $&nst_min  trim_msb_cell_tail_min_V = $&tlt_min"
echo "slicer_xpi_max_V = $&xpi_max  slicer_xni_max_V = $&xni_max  q_high_fraction = $&qfrac"
echo "h1_cell_cascode_vds_min_V (cells 0..5) = $&vcash0 $&vcash1 $&vcash2 $&vcash3 $&vcash4 $&vcash5"
echo "trim_cell_cascode_vds_min_V (cells 0..4) = $&vcast0 $&vcast1 $&vcast2 $&vcast3 $&vcast4"
let vdd_now = v(vdd)[0]
let dpi_mv = (vdd_now - xpi_pre) * 1000
let dni_mv = (vdd_now - xni_pre) * 1000
echo "integration_nodes_below_vdd_40ps_before_edge_mV = $&dpi_mv (xpi, port p) $&dni_mv (xni, loaded port n)"
* knees of the static copies: output voltage where the current is 1 % below its value at 1.0 V
dc vsth 1.0 0.2 -0.005
let ih1 = -i(vsth)
meas dc ih100 find ih1 at=1.0
let ihn = ih1 / ih100
meas dc kh when ihn=0.99 fall=1
dc vstt 1.0 0.2 -0.005
let it1 = -i(vstt)
meas dc it100 find it1 at=1.0
let itn = it1 / it100
meas dc kt when itn=0.99 fall=1
let kmax = max(dc1.kh, kt)
let margin_mv = (tran1.vjn_min - kmax) * 1000
let khv = dc1.kh
echo "knee_h1_V = $&khv  knee_trim_V = $&kt  port_margin_above_knee_mV = $&margin_mv"
.endc
.end
