* odt40: switched 40 ohm termination from the pad to vddq (IHP SG13G2, ngspice)
*
* Topology: pad -- rppd (12 parallel segments) -- node sw -- PMOS switch -- vddq.
*   The resistor sits on the pad side, so the switch's drain junction capacitance is
*   behind it and sees only the switch's few ohms to vddq (an AC ground).
*   The switch gate comes from an inverter on en, supplied from vddq.
* Ports:
*   pad   inout  vddq domain, the DQ/DQS pad (0.55 V to 1.2 V in reads)
*   vddq  supply 1.2 V I/O supply (termination rail)
*   vss   supply ground
*   en    input  CMOS control, 1 = termination on, 0 = off (pad high impedance)
* Sizes:
*   MSW  w=480u l=0.13u ng=96: Ron*W = 1.97 kohm.um at |Vgs| = 1.2 V (bench run of
*        this kit) -> about 4.1 ohm, about 10 % of 40 ohm, so its temperature drift
*        stays small (the bench: R +1.6 % from 25 C to 105 C, switch and resistor).
*   XR   rppd w=2u l=3.05u m=12: per segment 260*3.05/2 + 2*35/2 = 431 ohm, 12 in
*        parallel = 35.9 ohm (set by the bench to 40.0 ohm in total at 0.88 V);
*        24 um of total width carries 16 mA at 0.67 mA/um (kit limit 1.2 mA/um).
*   MIN/MIP inverter w=1u/2u l=0.13u: drives the static switch gate only.
* Junction areas and perimeters: as/ad/ps/pd left at 0, the kit model computes them
* from w and ng.
* Measured (schematic, typical corner, bench benches/blocks/odt40_tb.sp, 2026-12-18):
*   R = (vddq - v(pad)) / I: 40.15 ohm at 0.55 V, 40.04 ohm at 0.88 V; incremental
*   40.39 / 40.14 / 39.95 ohm at 0.55 / 0.88 / 1.19 V; 16.2 mA at 0.55 V.
*   Pad: 9.1 fF in parallel with the 40 ohm (en = 1); return loss of the termination
*   alone against 40 ohm at least 52 dB from 0.1 to 2 GHz. With en = 0 the pad sees
*   the switch's drain junctions through the resistor: 200 fF at 2 GHz.
*   0 C: 39.96 / 39.85 ohm at 0.55 / 0.88 V; 105 C: 40.78 / 40.66 ohm.
*   res_wcs: 43.4 / 43.3 ohm; res_bcs: 36.9 / 36.8 ohm (untrimmed: outside +-5 %).
*   Current from vdd: none (en inverter on vddq; static).
* The pad as the lane has it (benches/pad_ac.tcl, the pad_ac bench: the whole DQ bit, odt40 on
* and untrimmed, pod_wdrv in high impedance, gm_deg's input, the pad wire and the specification's
* 200 fF; schematic, 2026-12-19), at the pad's low, VREF and high levels:
*   return loss against 40 ohm, worst of 0.1 to 2 GHz: 17.40 dB typical, 16.08 dB slow, 17.18 dB
*   fast (at 2 GHz in every case); at 2 GHz the pad is 39.6 to 39.9 ohm with 533 to 544 fF
*   (typical), 44.5 to 45.2 ohm with 550 to 561 fF (slow), 35.3 to 35.5 ohm with 516 to 529 fF
*   (fast); 40.3 / 45.8 / 35.7 ohm at 0.1 GHz at the low level.
.subckt odt40 pad vddq vss en
* gate inverter on vddq: swg = not en
XMIP swg en vddq vddq sg13_lv_pmos w=2u l=0.13u ng=1
XMIN swg en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* wide PMOS switch from vddq to the inner node sw
XMSW sw swg vddq vddq sg13_lv_pmos w=480u l=0.13u ng=96
* pad-side rppd, 12 parallel segments of 2 um
XR pad sw vss rppd w=2u l=3.05u b=0 m=12
* estimated wire: switch to resistor bank, 20 um of wide lower metal
cw_sw sw vss 4f
.ends odt40
