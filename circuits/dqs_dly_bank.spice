* dqs_dly_bank: one switched capacitor load of dqs_dly (private part)
* Bottom-plate switching: a MIM capacitor from the stage output n (top plate) to node
* c (bottom plate), an NMOS switch from c to vss (gate = code bit g) and a small NMOS
* keeper from c to n (gate = gb, the inverted bit).
*   g = 1: c is held at vss with the full gate drive (Vgs = vdd on both edges), so the
*          capacitor loads n alike on rising and falling edges and keeps no memory of
*          the previous cycle.
*   g = 0: the switch is off and the keeper ties c to n at DC, so c is never a
*          floating node; the capacitor then only adds its series combination with
*          the junctions at c.
* mult copies of the unit cell (switch, keeper and capacitor all scaled by m), so the
* banks of one stage are exact binary multiples of the unit.
* Ports: n (stage output, inout), g (code bit), gb (inverted code bit), vss (supply).
* Sizes: unit switch w=0.3u l=0.13u (Ron about 2.4 kohm at Vgs = 1.2 V, unit RC about
*   5 ps, well under the 50 to 200 ps stage edges); unit keeper w=0.15u l=0.13u
*   (minimum: it only sets c at DC); unit cap_cmim 1.17u x 1.17u (kit minimum width 1.14u)
*   = 1.5 fF/um^2 * 1.37 + 0.04 fF/um * 4.68 = 2.24 fF.
* Junction areas and perimeters: as/ad/ps/pd left at 0 (computed by the kit model).
.subckt dqs_dly_bank n g gb vss mult=1
XC n c cap_cmim w=1.17u l=1.17u m={mult}
XSW c g vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={mult}
XKP c gb n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={mult}
.ends dqs_dly_bank
