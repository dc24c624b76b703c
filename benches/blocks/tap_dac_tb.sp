* tap_dac_tb: codes, steps, sign toggle settling, compliance and output capacitance of tap_dac (driver in
* the dynamic mode, st = 0), and the static mode (st = 1: levels and current from vdd)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/tap_dac.spice
.temp 25
.param vdd=1.2 vddq=1.2

* ---- sources ----
* supply of the DUT (its current is the block's current from vdd) and of the loads
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
* bench supply for the bias sources and the second DUT
vbb vbb 0 {vdd}
* bias: 20 uA into ib (as from bias_gen), 1 Mohm in parallel
iib vbb ibx 20u
rib vbb ibx 1meg
* sign: CMOS levels, 50 ps edges, 1 kohm source resistance; toggles every 500 ps in the transient
vsg sgs 0 dc {vdd} pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
vsgb sgbs 0 dc 0 pulse({vdd} 0 0.5n 50p 50p 450p 1n)
rsg sgs sg 1k
rsgb sgbs sg_b 1k
* code bits: static CMOS levels through 10 kohm
vc0 c0s 0 dc 0
vc1 c1s 0 dc 0
vc2 c2s 0 dc 0
vc3 c3s 0 dc 0
vc4 c4s 0 dc 0
vc5 c5s 0 dc 0
rc0 c0s c0 10k
rc1 c1s c1 10k
rc2 c2s c2 10k
rc3 c3s c3 10k
rc4 c4s c4 10k
rc5 c5s c5 10k

* ---- DUT ----
XDUT sg sg_b 0 c0 c1 c2 c3 c4 c5 outp outn ibx vdd 0 tap_dac

* ---- loads: the h2 case, 500 ohm rppd to vdd on each summing node plus about 20 fF of MIM ----
* 0 V sources measure the current sunk by each DAC output
vmp lp outp 0
vmn ln outn 0
XRLp vddl lp 0 rppd w=2u l=3.6u b=0 m=1
XRLn vddl ln 0 rppd w=2u l=3.6u b=0 m=1
XCLp outp 0 cap_cmim w=3.6u l=3.6u
XCLn outn 0 cap_cmim w=3.6u l=3.6u

* ---- second DUT for compliance and output capacitance: outputs on sources, full code, sg = 1 ----
iib2 vbb ib2 20u
rib2 vbb ib2 1meg
vsg2 sg2 0 dc {vdd}
vsgb2 sgb2 0 dc 0
vcc2 cc2 0 dc {vdd}
vop2 op2 0 dc 0.95 ac 1
von2 on2 0 dc 0.95
XD2 sg2 sgb2 0 cc2 cc2 cc2 cc2 cc2 cc2 op2 on2 ib2 vbb 0 tap_dac

* ---- third DUT: static mode (st = 1), full code, sg = 1, its own supply; outputs on the loads' levels ----
vdd3 vdd3 0 {vdd}
iib3 vbb ib3 20u
rib3 vbb ib3 1meg
vop3 op3 0 dc 0.95
von3 on3 0 dc 0.95
XD3 sg2 sgb2 cc2 cc2 cc2 cc2 cc2 cc2 cc2 op3 on3 ib3 vdd3 0 tap_dac

.control
set num_threads=1
* ---------- all 32 codes, both signs (operating points) ----------
* idiff = current sunk from outp minus current sunk from outn
* the supply value as a vector (follows .param vdd)
let vsup = 0
let idd_full = 0
let idd_zero = 0
let vvbn = 0
let vvcas = 0
let vtail4 = 0
let vns4 = 0
let vgp = 0
let vgn = 0
let idd_st = 0
let ist_p = 0
let ist_n = 0
let vgp3 = 0
let vgn3 = 0
op
let const.vsup = v(vdd)
destroy
setplot const
let ip = vector(64)
let in = vector(64)
let k = 0
while k < 64
  let v0 = (k % 2) * vsup
  let v1 = (floor(k/2) % 2) * vsup
  let v2 = (floor(k/4) % 2) * vsup
  let v3 = (floor(k/8) % 2) * vsup
  let v4 = (floor(k/16) % 2) * vsup
  let v5 = (floor(k/32) % 2) * vsup
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  alter vc3 dc = $&v3
  alter vc4 dc = $&v4
  alter vc5 dc = $&v5
  alter vsg dc = $&vsup
  alter vsgb dc = 0
  op
  let const.ip[k] = i(vmp) - i(vmn)
  if k = 63
    let const.idd_st = -i(vdd3)
    let const.ist_p = i(vop3)
    let const.ist_n = i(von3)
    let const.vgp3 = v(xd3.gp)
    let const.vgn3 = v(xd3.gn)
    let const.idd_full = -i(vdd)
    let const.vvbn = v(xdut.vbn)
    let const.vvcas = v(ibx)
    let const.vtail4 = v(xdut.xc5.tail)
    let const.vns4 = v(xdut.xc5.ns)
    let const.vgp = v(xdut.gp)
    let const.vgn = v(xdut.gn)
  end
  if k = 0
    let const.idd_zero = -i(vdd)
  end
  destroy
  setplot const
  alter vsg dc = 0
  alter vsgb dc = $&vsup
  op
  let const.in[k] = i(vmp) - i(vmn)
  destroy
  setplot const
  let k = k + 1
end
setplot const
let lsb = (ip[63] - ip[0]) / 63
let smax = -1
let smin = 1
let kmax = 0
let kmin = 0
let k = 0
while k < 64
  let a = ip[k] * 1e6
  let b = in[k] * 1e6
  echo "code $&k : idiff_sg1_uA = $&a  idiff_sg0_uA = $&b"
  if k > 0
    let sp = ip[k] - ip[k-1]
    let sn = in[k-1] - in[k]
    if sp > smax
      let smax = sp
      let kmax = k
    end
    if sn > smax
      let smax = sn
      let kmax = k
    end
    if sp < smin
      let smin = sp
      let kmin = k
    end
    if sn < smin
      let smin = sn
      let kmin = k
    end
  end
  let k = k + 1
end
let lsb_ua = lsb * 1e6
let smax_ua = smax * 1e6
let smin_ua = smin * 1e6
let dnl_max = smax / lsb - 1
let dnl_min = smin / lsb - 1
let full_sg1_ua = ip[63] * 1e6
let full_sg0_ua = in[63] * 1e6
let zero_sg1_ua = ip[0] * 1e6
let idd_full_ua = idd_full * 1e6
let idd_zero_ua = idd_zero * 1e6
echo "lsb_uA = $&lsb_ua"
echo "full_code_idiff_sg1_uA = $&full_sg1_ua"
echo "full_code_idiff_sg0_uA = $&full_sg0_ua"
echo "zero_code_idiff_sg1_uA = $&zero_sg1_ua"
echo "largest_step_uA = $&smax_ua (into code $&kmax)"
echo "smallest_step_uA = $&smin_ua (into code $&kmin)"
echo "dnl_max_lsb = $&dnl_max"
echo "dnl_min_lsb = $&dnl_min"
echo "idd_vdd_full_code_uA = $&idd_full_ua"
echo "idd_vdd_zero_code_uA = $&idd_zero_ua"
let idd_st_ua = idd_st * 1e6
let ist_p_ua = ist_p * 1e6
let ist_n_ua = ist_n * 1e6
echo "static_mode_idd_vdd_uA = $&idd_st_ua  outp_uA = $&ist_p_ua  outn_uA = $&ist_n_ua  gp = $&vgp3  gn = $&vgn3"
echo "v_vbn = $&vvbn  v_vcas_ib = $&vvcas  v_tail_c5 = $&vtail4  v_src_c5 = $&vns4  v_gp = $&vgp  v_gn = $&vgn"

* ---------- compliance: second DUT, outputs on sources, full code ----------
dc vop2 1.2 0.3 -0.01
let iop = i(vop2)
meas dc iop_100 find iop at=1.0
meas dc iop_050 find iop at=0.5
meas dc iop_040 find iop at=0.4
let comp_050 = (iop_050 / iop_100 - 1) * 100
let comp_040 = (iop_040 / iop_100 - 1) * 100
echo "compliance_outp_change_at_0p5V_pct = $&comp_050"
echo "compliance_outp_change_at_0p4V_pct = $&comp_040"

* ---------- output capacitance at 0.95 V (outp on side, full code) ----------
ac lin 3 0.5G 1.5G 
let cout = imag(i(vop2)) / (2 * 3.14159265 * frequency)
let cout_ff = -cout[1] * 1e15
echo "cout_outp_on_fF = $&cout_ff"
alter vop2 ac = 0
alter von2 ac = 1
ac lin 3 0.5G 1.5G
let coff = imag(i(von2)) / (2 * 3.14159265 * frequency)
let coff_ff = -coff[1] * 1e15
echo "cout_outn_off_fF = $&coff_ff"

* ---------- step response at full code, sg toggling every 500 ps ----------
alter vc0 dc = $&vsup
alter vc1 dc = $&vsup
alter vc2 dc = $&vsup
alter vc3 dc = $&vsup
alter vc4 dc = $&vsup
alter vc5 dc = $&vsup
tran 1p 3.2n
let idiff = i(vmp) - i(vmn)
* sg falls at the pin near 2.0 ns (idiff goes to -full), rises near 2.5 ns (idiff goes to +full);
* the final values are taken just before the next edge
meas tran tsg_f when v(sg)=0.6 fall=2
meas tran tsg_r when v(sg)=0.6 rise=3
meas tran ifin_lo find idiff at=2.49n
meas tran ifin_hi find idiff at=2.99n
let devf = abs(idiff - ifin_lo) - 0.02 * abs(ifin_lo)
meas tran tset_f when devf=0 fall=last from=1.95n to=2.49n
let devr = abs(idiff - ifin_hi) - 0.02 * abs(ifin_hi)
meas tran tset_r when devr=0 fall=last from=2.45n to=2.99n
let ts_r_ps = (tset_r - tsg_r) * 1e12
let ts_f_ps = (tset_f - tsg_f) * 1e12
let swing_ua = (ifin_hi - ifin_lo) * 1e6
meas tran vgp_max max v(xdut.gp) from=1n to=3n
meas tran vgp_min min v(xdut.gp) from=1n to=3n
meas tran vtail_min min v(xdut.xc5.tail) from=1n to=3n
meas tran idd_avg avg i(vdd) from=1n to=3n
echo "step_idiff_swing_uA = $&swing_ua"
echo "settle_2pct_after_sg_rise_ps = $&ts_r_ps"
echo "settle_2pct_after_sg_fall_ps = $&ts_f_ps"
wrdata tap_dac_tran.txt idiff v(xdut.gp) v(xdut.gn) v(xdut.xc5.tail) v(sg)
.endc
.end
