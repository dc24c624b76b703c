* trim_dac_tb: codes, steps, compliance and output capacitance of trim_dac
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/trim_dac.spice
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
* sign: static CMOS level through 10 kohm
vs ss 0 dc {vdd}
rs ss s_in 10k
* code bits: static CMOS levels through 10 kohm
vc0 c0s 0 dc 0
vc1 c1s 0 dc 0
vc2 c2s 0 dc 0
vc3 c3s 0 dc 0
vc4 c4s 0 dc 0
rc0 c0s c0 10k
rc1 c1s c1 10k
rc2 c2s c2 10k
rc3 c3s c3 10k
rc4 c4s c4 10k

* ---- DUT ----
XDUT s_in c0 c1 c2 c3 c4 outp outn ibx vdd 0 trim_dac

* ---- loads: 500 ohm rppd to vdd plus about 20 fF of MIM on each output, a static stand-in for the
* slicer nodes (they sit near vdd during the precharge) ----
* 0 V sources measure the current sunk by each DAC output
vmp lp outp 0
vmn ln outn 0
XRLp vddl lp 0 rppd w=2u l=3.6u b=0 m=1
XRLn vddl ln 0 rppd w=2u l=3.6u b=0 m=1
XCLp outp 0 cap_cmim w=3.6u l=3.6u
XCLn outn 0 cap_cmim w=3.6u l=3.6u

* ---- second DUT for compliance and output capacitance: outputs on sources, full code, s = 1 ----
iib2 vbb ib2 20u
rib2 vbb ib2 1meg
vs2 s2 0 dc {vdd}
vcc2 cc2 0 dc {vdd}
vop2 op2 0 dc 0.95 ac 1
von2 on2 0 dc 0.95
XD2 s2 cc2 cc2 cc2 cc2 cc2 op2 on2 ib2 vbb 0 trim_dac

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
op
let const.vsup = v(vdd)
destroy
setplot const
let ip = vector(32)
let in = vector(32)
let k = 0
while k < 32
  let v0 = (k % 2) * vsup
  let v1 = (floor(k/2) % 2) * vsup
  let v2 = (floor(k/4) % 2) * vsup
  let v3 = (floor(k/8) % 2) * vsup
  let v4 = (floor(k/16) % 2) * vsup
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  alter vc3 dc = $&v3
  alter vc4 dc = $&v4
  alter vs dc = $&vsup
  op
  let const.ip[k] = i(vmp) - i(vmn)
  if k = 31
    let const.idd_full = -i(vdd)
    let const.vvbn = v(xdut.vbn)
    let const.vvcas = v(ibx)
    let const.vtail4 = v(xdut.xc4.tail)
    let const.vns4 = v(xdut.xc4.ns)
    let const.vgp = v(xdut.sbuf)
    let const.vgn = v(xdut.sb)
  end
  if k = 0
    let const.idd_zero = -i(vdd)
  end
  destroy
  setplot const
  alter vs dc = 0
  op
  let const.in[k] = i(vmp) - i(vmn)
  destroy
  setplot const
  let k = k + 1
end
setplot const
let lsb = (ip[31] - ip[0]) / 31
let smax = -1
let smin = 1
let kmax = 0
let kmin = 0
let k = 0
while k < 32
  let a = ip[k] * 1e6
  let b = in[k] * 1e6
  echo "code $&k : idiff_s1_uA = $&a  idiff_s0_uA = $&b"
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
let full_s1_ua = ip[31] * 1e6
let full_s0_ua = in[31] * 1e6
let zero_s1_ua = ip[0] * 1e6
let idd_full_ua = idd_full * 1e6
let idd_zero_ua = idd_zero * 1e6
echo "lsb_uA = $&lsb_ua"
echo "full_code_idiff_s1_uA = $&full_s1_ua"
echo "full_code_idiff_s0_uA = $&full_s0_ua"
echo "zero_code_idiff_s1_uA = $&zero_s1_ua"
echo "largest_step_uA = $&smax_ua (into code $&kmax)"
echo "smallest_step_uA = $&smin_ua (into code $&kmin)"
echo "dnl_max_lsb = $&dnl_max"
echo "dnl_min_lsb = $&dnl_min"
echo "idd_vdd_full_code_uA = $&idd_full_ua"
echo "idd_vdd_zero_code_uA = $&idd_zero_ua"
echo "v_vbn = $&vvbn  v_vcas_ib = $&vvcas  v_tail_c4 = $&vtail4  v_src_c4 = $&vns4  v_gate_p = $&vgp  v_gate_n = $&vgn"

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

.endc
.end
