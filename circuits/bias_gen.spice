* bias_gen: bias distribution from one reference current.
* Topology: iref enters a cascoded NMOS diode stack (the tap_dac input stack: rppd, cascode, 4 units of
* W 1.5u L 3u); a cascoded NMOS mirror (1:1) pulls the same current from a PMOS reference stack (source
* gate pb, cascode gate pc, an rppd between them sets the cascode bias); every output is m PMOS units of
* 20 uA (source + cascode each) from vdd, its current flowing OUT of bias_gen into the block's diode stack.
* Ports: iref   in, reference current (bench: 20 uA with 1 Mohm in parallel; the pin sits at 0.70 V)
*        ib_gm, ib_h1, ib_h2, ib_trim, ib_dqs  out, currents into the blocks (0.4 .. 0.77 V)
*        vdd, vss supplies
* Output ratios (one m each, marked at its instance): ib_gm 1 (20 uA), ib_h1 5 (100 uA, four tap_dac at 25 uA
* each, LSB ib/16 = 1.56 uA: the taps bench gave h1 = 107 mV at code 63 with 15 uA a DAC at the typical
* corner, under the 120 mV row; with 25 uA, 178.8 mV typical and 177.7 mV fast at code 63), ib_h2 1,
* ib_trim 4 (80 uA, four trim_dac, LSB ib/7), ib_dqs 1. (An output ib_core of m = 1 fed a diode in
* dfe_core that biased nothing; both are gone, 20 uA less from vdd.)
* Sizes:
*   NMOS as in tap_dac (same unit and stack), so the NMOS mirror sees the same VDS as the input diode.
*   PMOS unit source W 8u L 1u ng 4: 20 uA at Vsg 0.60 V; cascode W 16u L 0.5u ng 8: Vsg about 0.51 V.
*   rppd 0.5u x 14u: 28 sq x 260 + 140 = 7.4 kohm; 20 uA x 7.4 kohm = 0.15 V from pb (0.60 V) down to pc
*     (0.45 V): the PMOS sources keep 0.23 V of VSD and the NMOS mirror's cascode drain stays at 0.45 V.
*   Headroom: a cascoded output stays within 0.5 % from 0.45 V up to 0.8 V (bench), above the 0.70 V of
*     the tap_dac ib pin.
* Junction areas and perimeters (as/ad/ps/pd) are left at 0 so the kit model computes them from w and ng.
* Measured (schematic figures from benches/blocks/bias_gen_tb.sp at the typical corner, 25 C, 1.2 V, on
* 2026-12-18; iref = 20.50 uA, the bench's 20 uA plus its 1 Mohm in parallel; loads are the blocks' stacks):
*   ib_gm 20.51, ib_h1 81.87, ib_h2 20.47, ib_trim 81.92, ib_core 20.51 (the output since removed), ib_dqs 20.51 uA (rerun 2026-12-19 with
*   ib_h1 at m = 3 and the loads of the 6-bit tap_dac and trim_dac stacks: ib_h1 61.48, ib_h2 20.48,
*   ib_trim 81.92 uA, the others unchanged; typical corner only; ib_h1 at m = 5 not rerun in this bench);
*   ib_gm change from 0.45 V to 0.70 V: -0.19 %, to 0.80 V: -0.37 %;
*   current from vdd 266 uA (20.5 uA reference branch plus the 245 uA delivered at the outputs), with
*   the ib_core output since removed (20.5 uA of it).
.subckt bias_gen iref ib_gm ib_h1 ib_h2 ib_trim ib_dqs vdd vss
* input: iref into a cascoded diode stack (the tap_dac input stack: rppd, cascode, 4 units of 5 uA)
XRi iref nbn vss rppd w=0.5u l=22u b=0 m=1
XMn0c nbn iref nx vss sg13_lv_nmos w=2u l=0.5u ng=2 m=4
XMn0 nx nbn vss vss sg13_lv_nmos w=1.5u l=3u ng=1 m=4
* cascoded NMOS mirror 1:1 into the PMOS reference stack
XMn1 ny nbn vss vss sg13_lv_nmos w=1.5u l=3u ng=1 m=4
XMn1c na iref ny vss sg13_lv_nmos w=2u l=0.5u ng=2 m=4
* PMOS reference: source (gate pb) and cascode (gate pc); the rppd between pc and pb sets the cascode bias
XRb pb na vss rppd w=0.5u l=14u b=0 m=1
XPrs px pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=1
XPrc pb na px vdd sg13_lv_pmos w=16u l=0.5u ng=8 m=1
* outputs: m units of 20 uA each (source + cascode per unit)
* ib_gm: m = 1 (20 uA)
XPgs ygm pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=1
XPgc ib_gm na ygm vdd sg13_lv_pmos w=16u l=0.5u ng=8 m=1
* ib_h1: m = 5 (100 uA, four tap_dac at 25 uA: h1 LSB 1.56 uA)
XPh1s yh1 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=5
XPh1c ib_h1 na yh1 vdd sg13_lv_pmos w=16u l=0.5u ng=8 m=5
* ib_h2: m = 1 (20 uA)
XPh2s yh2 pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=1
XPh2c ib_h2 na yh2 vdd sg13_lv_pmos w=16u l=0.5u ng=8 m=1
* ib_trim: m = 4 (80 uA, four trim_dac)
XPtrs ytr pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=4
XPtrc ib_trim na ytr vdd sg13_lv_pmos w=16u l=0.5u ng=8 m=4
* ib_dqs: m = 1 (20 uA)
XPdqs ydq pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=1
XPdqc ib_dqs na ydq vdd sg13_lv_pmos w=16u l=0.5u ng=8 m=1
.ends bias_gen
