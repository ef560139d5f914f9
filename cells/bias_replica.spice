* Bias and replica

.subckt bias_replica vcc_rf vb1 vb2 vsense vref iref edc gnd

* bias mirror
* ibias from the bias reference flows into vb1, and the DAC sinks its
* excess there.
xqd vb1 vb1 ed gnd npn13G2   ; same unit as QR1 and each Q1 finger
xrd1 ed rd1 gnd rppd w=2u l=2.8u   ; RD = Rs, two array units and the line copy
xrd2 rd1 rd2 gnd rppd w=2u l=2.8u
xrd3 rd2 gnd gnd rppd w=20u l=0.54u
xcvb1 vb1 gnd cap_cmim w=30u l=30u

* replica stack, one eighth of the core
* Each feed is eight times the DC resistance of its core base branch
* (Rstab plus the tank line), so QR1 sits at Q1's current density. The line
* copies were sized for the first line values (Le 52 pH, Lt1 and Lt2 150 pH).
* The lines as now tuned have 0.2 to 0.6 ohm less. With them and the
* four-finger Q2, trim_point moved by +0.16% to +0.34%, inside its 0.5%.
xrfb1 vb1 br1 gnd rppd w=1u l=29.8u   ; 8 x (968 + 3.8) ohm
xqr1 cr1 br1 es gnd npn13G2
xrs1 es rs1 gnd rppd w=2u l=2.8u   ; Rs = 8 (RE + Le's DC resistance)
xrs2 rs1 rs2 gnd rppd w=2u l=2.8u
xrs3 rs2 gnd gnd rppd w=20u l=0.54u   ; eight times 1.31 ohm, Le's DC resistance at 52 pH
xrfb2 vb2 br2 gnd rppd w=1u l=7.8u   ; 8 x (257 + 3.8) ohm
xqr2 vcc_rf br2 cr1 gnd npn13G2

* core emitter resistor RE
* Four array units in parallel drop 0.30 V at 3 mA, which divides the HBT
* area mismatch by about 12. They sit in the array with Rs and Rref.
xre0 edc gnd gnd rppd w=2u l=2.8u
xre1 edc gnd gnd rppd w=2u l=2.8u
xre2 edc gnd gnd rppd w=2u l=2.8u
xre3 edc gnd gnd rppd w=2u l=2.8u

* vb2 divider
* Two diodes in the lower leg give vb2 a supply slope near 0.72 and track
* Q2's VBE, which keeps both Vce inside 0.88 to 1.34 V.
* Cvb2 returns to vcc_rf and the core's Cb2 to gnd, so on a supply step
* faster than the divider vb2 moves by about 0.57 of the step (the plates'
* ratio with vb2's wiring, by hand). Q2's emitter
* then follows vcc_rf up closely enough to hold Vce2 under 1.6 V when the
* supply rises in 20 ns with Q1 already drawing current, while mid stays low
* enough to hold Vce1 under 1.6 V before Q1 conducts. A larger share raises
* Vce1 on the first power-up, a smaller one Vce2 on the return.
xru vcc_rf vb2 gnd rppd w=0.5u l=4.7u   ; 2.5 kohm
xrl vb2 dv2 gnd rppd w=0.5u l=12.3u   ; 6.5 kohm
xqv2 dv2 dv2 dv1 gnd npn13G2
xqv1 dv1 dv1 gnd gnd npn13G2
xcvb2 vb2 vcc_rf cap_cmim w=30u l=43u   ; 1.9 pF against Cb2's 1.35 pF

* tester reference
* Rref = 4 Rs from the same unit, so vref = iref Rref tracks vsense.
xrr1 iref rr1 gnd rppd w=2u l=2.8u
xrr2 rr1 rr2 gnd rppd w=2u l=2.8u
xrr3 rr2 rr3 gnd rppd w=2u l=2.8u
xrr4 rr3 rr4 gnd rppd w=2u l=2.8u
xrr5 rr4 rr5 gnd rppd w=2u l=2.8u
xrr6 rr5 rr6 gnd rppd w=2u l=2.8u
xrr7 rr6 rr7 gnd rppd w=2u l=2.8u
xrr8 rr7 rr8 gnd rppd w=2u l=2.8u
xrr9 rr8 gnd gnd rppd w=10u l=1.35u   ; four line copies

* comparator input filters
* 1 kohm and 2 pF (2 ns) absorb the latch's kickback and settle well inside a trial bit.
xrfs es vsense gnd rppd w=0.5u l=1.7u
xcfs vsense gnd cap_cmim w=36.5u l=36.5u
xrfr iref vref gnd rppd w=0.5u l=1.7u
xcfr vref gnd cap_cmim w=36.5u l=36.5u

.ends bias_replica
