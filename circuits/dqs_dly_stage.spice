* dqs_dly_stage: one inverter of the dqs_dly chain with its six binary switched loads
* (private part). Bank k holds 2^k unit cells and is switched by code bit dk.
* Ports: a (input), y (output), d0..d5 (code bits), db0..db5 (inverted code bits),
*   vdd, vss (supplies).
* Sizes: inverter N 4.8u / P 10.6u, l=0.13u: about 0.45 kohm of drive, so one unit
*   cell (2.24 fF) adds about 1 ps per stage and code (15.5 ps per code over the
*   16 stages, from the bench); P/N = 2.2 is the kit's Idsat ratio (480 / 215 uA/um)
*   for equal rise and fall.
* Junction areas and perimeters: as/ad/ps/pd left at 0 (computed by the kit model).
.subckt dqs_dly_stage a y d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 vdd vss
XP y a vdd vdd sg13_lv_pmos w=10.6u l=0.13u ng=2
XN y a vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2
XB0 y d0 db0 vss dqs_dly_bank mult=1
XB1 y d1 db1 vss dqs_dly_bank mult=2
XB2 y d2 db2 vss dqs_dly_bank mult=4
XB3 y d3 db3 vss dqs_dly_bank mult=8
XB4 y d4 db4 vss dqs_dly_bank mult=16
XB5 y d5 db5 vss dqs_dly_bank mult=32
* estimated wire: stage output to the bank row and the next gate, 40 um
cw_y y vss 8f
.ends dqs_dly_stage
