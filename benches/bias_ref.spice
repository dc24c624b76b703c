* bias_ref.spice: the bench's reference current into bias_gen's iref pin, the one definition that the
* benches share (docs/blocks.md, Bias: 20 uA fed through a real source impedance, 1 Mohm beside it).
* .subckt bias_ref iref
*   iref  out: the current into bias_gen's iref pin (which sits at about 0.70 V, typical)
* Model: a Norton source, 20 uA from ground into iref with 1 Mohm from iref to ground, so that bias_gen
* takes 20 uA less v(iref) / 1 Mohm: about 19.3 uA at the typical corner's 0.70 V. Included by the
* threshold decks of the taps and offset benches (benches/threshold.tcl) and the model bench's decks
* (scripts/modelbench.tcl); these two lines are the lane's own (benches/lane.tcl, lane::supplies), the
* pad_ac and strobe benches'. The block benches of benches/blocks/ tie the 1 Mohm to vdd instead
* (about 20.5 uA into iref).
* A bench model, not IP: it sits outside the analog blocks.
.subckt bias_ref iref
iiref 0 iref 20u
riref iref 0 1meg
.ends bias_ref
