* tap_dac_cell: one binary-weighted current cell of tap_dac, also used by trim_dac (the same cell
* with other sizes passed as parameters; both headers say so).
* Topology: k parallel unit current sources (long L, gate vbn) under k parallel unit cascodes (gate gc),
* an NMOS steering pair (gp -> outp, gn -> outn) on the cascode drain `tail`, and the code switch on the
* cascode gate: gc = vcas when c = 1 (transmission gate), gc = vss when c = 0 (pull-down). No device sits in
* series with the cell current, so the code switch costs no headroom; the code is static.
* Ports: outp, outn  out, current sunk (analog, 0.5 V .. vdd)
*        gp, gn      in, steering gates (the driver's low-swing levels, or CMOS levels in trim_dac)
*        c           in, code bit, CMOS level, static
*        vbn, vcas   in, bias lines of the parent DAC (source gate, cascode gate)
*        vdd, vss    supplies (vdd only feeds the code inverter)
* Parameters: k units; wsw/nsw steering switch width and fingers; wu/lu unit source; wc/lc unit cascode.
* Defaults are the tap_dac unit (1.25 uA, ib/16):
*   source W 1u L 6u: 1.25 uA at Vgs about 0.42 V, gm/ID about 8 /V; area 6 um2 -> sigma(Vt) = 3.9/sqrt(6)
*     = 1.6 mV -> sigma(I)/I = 8 x 1.6 mV = 1.3 % per unit (the mobility term, 0.5/sqrt(6) = 0.2 %, is small).
*   cascode W 1u L 0.5u ng 2: 1.25 uA at Vgs about 0.37 V (with VSB 0.3 V); two fingers share the drain,
*     which halves the tail capacitance that sets the settling after a sign change.
*   code inverter and switches at minimum size (0.15u/0.3u): they carry no DC current.
* Design note (2026-12-19, benches/taps.tcl's deck, typical corner): two cells with fewer devices were tried
*   and put back: a code switch in series (below or above the cascode, cascode gate on vcas) and a dump
*   switch to vdd for the off cells' current (no kick on a code change). With them on the slicer ports
*   the threshold at code 0 moved from +1.3 mV to -30 to -39 mV and drifted with time (their off cells
*   show the port other capacitance than a cut-off cascode does, and the slicer's ports are pulled to
*   about 0.1 V in every evaluation); this cell stays until the slicer's ports are held.
* Junction areas and perimeters (as/ad/ps/pd) are left at 0 so the kit model computes them from w and ng.
.subckt tap_dac_cell outp outn gp gn c vbn vcas vdd vss k=1 wsw=0.15u nsw=1 wu=1u lu=6u wc=1u lc=0.5u
* code logic: cb = not c
XMci_p cb c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMci_n cb c vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* code switch on the cascode gate: gc = vcas when c = 1, vss when c = 0
XMtg_n vcas c gc vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMtg_p vcas cb gc vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMoff gc cb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* k unit current sources (long L) and k unit cascodes
XMsrc ns vbn vss vss sg13_lv_nmos w={wu} l={lu} ng=1 m={k}
XMcas tail gc ns vss sg13_lv_nmos w={wc} l={lc} ng=2 m={k}
* steering pair: gp high sinks from outp, gn high sinks from outn
XMswp outp gp tail vss sg13_lv_nmos w={wsw} l=0.13u ng={nsw}
XMswn outn gn tail vss sg13_lv_nmos w={wsw} l=0.13u ng={nsw}
* estimated wire load: cascode drain to the steering pair, about 8 um
cw_tail tail vss 1.6f
.ends tap_dac_cell
