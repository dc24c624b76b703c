* dram_model.spice: bench models of the DRAM's pseudo-open-drain (POD) output driver.
* .subckt dram_pod out vin vddq vss
*   out   : the DRAM pin (connect to dram_* of channel/route_dq or route_dqs)
*   vin   : the bench's PWL data voltage, 0 (driving low) or vddq (high); its edges are linear
*           ramps of 60 ps from 0 to 100 % (48 ps from 10 to 90 %) from the bit boundary, the
*           specification's 60 ps edges read as 0 to 100 % (benches/lane.tcl, scripts/prbs.tcl);
*           the edge at the DRAM pin is slower, 34 ohm into the route's 1 pF of pin capacitance
*   vddq, vss: I/O supply and ground; unused by the Thevenin form, kept for a later driver model
* Model: a Thevenin source, the bench voltage through 34 ohm (the specification's driver). Into the
* controller's 40 ohm to VDDQ the pad then settles at vddq * 40 / 74 = 0.649 V below VDDQ low, that
* is 0.551 V at 1.2 V, the specification's 0.55 to 1.2 V swing (less the route's DC resistance and
* the idle rank's 240 ohm, which the channel bench shows). The driver's output capacitance is taken
* as part of the 1 pF DRAM pin capacitance inside the route, so none is added here.
* .subckt dram_pod_oe out vin oe vddq vss
*   the same driver with an output enable: oe (a CMOS level, above vdd / 2 on) closes an ideal switch
*   in series with the 34 ohm; off, the driver leaves the pin (1 Tohm), as the DRAM does when it does
*   not drive. The offset bench uses it to take the pad's source away during the calibration.
* Bench models, not IP: they sit outside the analog blocks.
.subckt dram_pod out vin vddq vss
rdrv vin out 34
.ends dram_pod
.subckt dram_pod_oe out vin oe vddq vss
rdrv vin nd 34
sdrv nd out oe vss sw_dram_oe
.ends dram_pod_oe
.model sw_dram_oe sw vt=0.6 vh=0.1 ron=1m roff=1e12
