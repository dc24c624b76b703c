* dram_model.spice: bench model of the DRAM's pseudo-open-drain (POD) output driver.
* .subckt dram_pod out vin vddq vss
*   out   : the DRAM pin (connect to dram_* of channel/route_dq or route_dqs)
*   vin   : the bench's PWL data voltage, 0 (driving low) or vddq (high), with 60 ps edges
*   vddq, vss: I/O supply and ground; unused by the Thevenin form, kept for a later driver model
* Model: a Thevenin source, the bench voltage through 34 ohm (the specification's driver). Into the
* controller's 40 ohm to VDDQ the pad then settles at vddq * 40 / 74 = 0.649 V below VDDQ low, that
* is 0.551 V at 1.2 V, the specification's 0.55 to 1.2 V swing (less the route's DC resistance and
* the idle rank's 240 ohm, which the channel bench shows). The driver's output capacitance is taken
* as part of the 1 pF DRAM pin capacitance inside the route, so none is added here.
* A bench model, not IP: it sits outside the analog blocks.
.subckt dram_pod out vin vddq vss
rdrv vin out 34
.ends dram_pod
