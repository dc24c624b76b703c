* dev/standins.spice: behavioural stand-ins for the lane's leaf blocks.
* DEVELOPMENT ONLY: used while the transistor blocks were being built, to bring up the
* lane script; never listed as a signoff cell and never included by a signoff bench.
* Same names and ports as docs/blocks.md; XSPICE digital parts with 10 ps delays.
.model sd_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model sd_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model sd_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model sd_lat d_dlatch(data_delay=10p enable_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model sd_inv d_inverter(rise_delay=10p fall_delay=10p)

.subckt odt40 pad vddq vss en
r1 pad vddq 40
.ends odt40

.subckt pod_wdrv pad vddq vss d oe seg0 seg1
c1 pad vss 50f
.ends pod_wdrv

.subckt gm_deg inp inn outp outn ib cal vdd vss
rib ib vss 25k
bp outp vss I = 450u - 450u*tanh((v(inp)-v(inn))/0.45)
bn outn vss I = 450u + 450u*tanh((v(inp)-v(inn))/0.45)
.ends gm_deg

* slicer k decides on its clock's rising edge: 1 when v(sump)-v(sumn) - Vth > 0, with
* Vth = 1 mV/uA x (I sunk from jkn - I sunk from jkp); currents sensed on 1 ohm to vdd.
.subckt dfe_core sump sumn j0p j0n j1p j1n j2p j2n j3p j3n clke clko q0 q1 q2 q3 ib vdd vss
rib ib vss 25k
rlp sump vdd 500
rln sumn vdd 500
clp sump vss 80f
cln sumn vss 80f
rs0p j0p vdd 1
rs0n j0n vdd 1
rs1p j1p vdd 1
rs1n j1n vdd 1
rs2p j2p vdd 1
rs2n j2n vdd 1
rs3p j3p vdd 1
rs3n j3n vdd 1
b0 c0 vss V = (v(sump)-v(sumn) + 1000*(v(vdd,j0p)-v(vdd,j0n))) > 0 ? 1.2 : 0
b1 c1 vss V = (v(sump)-v(sumn) + 1000*(v(vdd,j1p)-v(vdd,j1n))) > 0 ? 1.2 : 0
b2 c2 vss V = (v(sump)-v(sumn) + 1000*(v(vdd,j2p)-v(vdd,j2n))) > 0 ? 1.2 : 0
b3 c3 vss V = (v(sump)-v(sumn) + 1000*(v(vdd,j3p)-v(vdd,j3n))) > 0 ? 1.2 : 0
aadc [c0 c1 c2 c3 clke clko] [d0 d1 d2 d3 ke ko] sd_adc
af0 d0 ke nul nul e0 ne0 sd_dff
af1 d1 ke nul nul e1 ne1 sd_dff
af2 d2 ko nul nul e2 ne2 sd_dff
af3 d3 ko nul nul e3 ne3 sd_dff
adac [e0 e1 e2 e3] [q0 q1 q2 q3] sd_dac
.ends dfe_core

.subckt tap_dac sg sgb c0 c1 c2 c3 c4 outp outn ib vdd vss
rib ib vss 25k
bp outp vss I = (v(sg) > 0.6 ? 5u : 0) * ((v(c0)>0.6) + 2*(v(c1)>0.6) + 4*(v(c2)>0.6) + 8*(v(c3)>0.6) + 16*(v(c4)>0.6))
bn outn vss I = (v(sg) > 0.6 ? 0 : 5u) * ((v(c0)>0.6) + 2*(v(c1)>0.6) + 4*(v(c2)>0.6) + 8*(v(c3)>0.6) + 16*(v(c4)>0.6))
.ends tap_dac

.subckt trim_dac s c0 c1 c2 c3 c4 outp outn ib vdd vss
rib ib vss 25k
bp outp vss I = (v(s) > 0.6 ? 1.25u : 0) * ((v(c0)>0.6) + 2*(v(c1)>0.6) + 4*(v(c2)>0.6) + 8*(v(c3)>0.6) + 16*(v(c4)>0.6))
bn outn vss I = (v(s) > 0.6 ? 0 : 1.25u) * ((v(c0)>0.6) + 2*(v(c1)>0.6) + 4*(v(c2)>0.6) + 8*(v(c3)>0.6) + 16*(v(c4)>0.6))
.ends trim_dac

.subckt unroll_mux q0 q1 q2 q3 clke clko fsel fval de do dh2 dh2b vdd vss
aadc [q0 q1 q2 q3 clke clko fsel fval] [a0 a1 a2 a3 ke ko fs fv] sd_adc
bse se vss V = v(fsel) > 0.6 ? v(fval) : v(do)
bso so vss V = v(fsel) > 0.6 ? v(fval) : v(de)
bme me vss V = v(se) > 0.6 ? v(q0) : v(q1)
bmo mo vss V = v(so) > 0.6 ? v(q2) : v(q3)
aadc2 [me mo] [dme dmo] sd_adc
ale dme ke nul nul le nle sd_lat
alo dmo ko nul nul lo nlo sd_lat
adac [le lo] [de do] sd_dac
bh dh2 vss V = v(clko) > 0.6 ? v(de) : v(do)
bhb dh2b vss V = 1.2 - v(dh2)
.ends unroll_mux

.subckt deser28 de do clke clko rstb q0 q1 q2 q3 q4 q5 q6 q7 wclk vdd vss
aadc [de do clke clko rstb] [a_de a_do ke ko rb] sd_adc
ainv rb rst sd_inv
* even shift register on clko, odd on clke
ae0 a_de ko nul rst e0 ne0 sd_dff
ae1 e0 ko nul rst e1 ne1 sd_dff
ae2 e1 ko nul rst e2 ne2 sd_dff
ae3 e2 ko nul rst e3 ne3 sd_dff
ao0 a_do ke nul rst o0 no0 sd_dff
ao1 o0 ke nul rst o1 no1 sd_dff
ao2 o1 ke nul rst o2 no2 sd_dff
ao3 o2 ke nul rst o3 no3 sd_dff
* divide by four: two-bit Johnson counter on clke
ad0 nd1 ke nul rst k0 nk0 sd_dff
ad1 k0 ke nul rst d1 nd1 sd_dff
* word register on wclk rising: q0 earliest (e3 o3 e2 o2 e1 o1 e0 o0)
aw0 e3 d1 nul rst w0 nw0 sd_dff
aw1 o3 d1 nul rst w1 nw1 sd_dff
aw2 e2 d1 nul rst w2 nw2 sd_dff
aw3 o2 d1 nul rst w3 nw3 sd_dff
aw4 e1 d1 nul rst w4 nw4 sd_dff
aw5 o1 d1 nul rst w5 nw5 sd_dff
aw6 e0 d1 nul rst w6 nw6 sd_dff
aw7 o0 d1 nul rst w7 nw7 sd_dff
adac [w0 w1 w2 w3 w4 w5 w6 w7 d1] [q0 q1 q2 q3 q4 q5 q6 q7 wclk] sd_dac
.ends deser28

.subckt dqs_rx inp inn out outb ib vdd vss
rib ib vss 25k
bo o1 vss V = v(inp) > v(inn) ? 1.2 : 0
ro o1 out 1k
co out vss 10f
bob outb vss V = 1.2 - v(out)
.ends dqs_rx

* fixed 150 ps plus about 12 ps a code step, as RC-smoothed logic (development only)
.subckt dqs_dly in d0 d1 d2 d3 d4 d5 clke clko vdd vss
bcode code vss V = (v(d0)>0.6) + 2*(v(d1)>0.6) + 4*(v(d2)>0.6) + 8*(v(d3)>0.6) + 16*(v(d4)>0.6) + 32*(v(d5)>0.6)
aadc [in] [din] sd_adc
adac [din] [a1] sd_dac
* a delay by a lossless line: td set from the code at time zero is not possible here,
* so the stand-in uses a fixed line of 150 ps and a code-controlled RC
t1 a1 vss b1 vss z0=50 td=150p
rt1 b1 vss 50
bo clke vss V = v(b1) > 0.6 ? 1.2 : 0
bob clko vss V = 1.2 - v(clke)
.ends dqs_dly

.subckt bias_gen iref ib_gm ib_h1 ib_h2 ib_trim ib_dqs vdd vss
rref iref vss 25k
i1 vdd ib_gm 20u
i2 vdd ib_h1 80u
i3 vdd ib_h2 20u
i4 vdd ib_trim 80u
i6 vdd ib_dqs 20u
.ends bias_gen
