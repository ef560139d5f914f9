* LNA core

.subckt lna_core rf_in g1 b1 t1 e1 edc c1 mid b2 t2 c2 o2 rf_out vb1 vb2 vcc_rf gnd

* input
xcin rf_in g1 cap_cmim w=6.2u l=6.2u   ; 59 fF, DC block and part of the input match with Lg

* stabilising feed S1
* Rstab holds Q1's base positive below 30 GHz, where the RE-CE emitter is
* capacitive. The tank (Ct1 with the outside line Lt1) resonates at 60 GHz,
* where the branch is well above 1 kohm and costs little noise.
xrst1 vb1 t1 gnd rppd w=1u l=3.47u   ; 968 ohm, copied eight times in the replica feed
xct1 t1 b1 cap_cmim w=6.1u l=6.1u   ; 57 fF, resonates Lt1 at 60 GHz
xcb1 vb1 gnd cap_cmim w=30u l=30u   ; 1.35 pF, RF ground of the feed

* first stage, eight fingers in a row
xq1_0 c1 b1 e1 gnd npn13G2   ; 0.375 mA each, at the replica's current density
xq1_1 c1 b1 e1 gnd npn13G2
xq1_2 c1 b1 e1 gnd npn13G2
xq1_3 c1 b1 e1 gnd npn13G2
xq1_4 c1 b1 e1 gnd npn13G2
xq1_5 c1 b1 e1 gnd npn13G2
xq1_6 c1 b1 e1 gnd npn13G2
xq1_7 c1 b1 e1 gnd npn13G2

* emitter decoupling below Le
* RE is drawn in the replica's array, beside Rs and Rref, so it sits in the
* bias and replica block. CE keeps RE out of the 60 GHz path.
* One 3.75 pF plate leaves the fast_cold input at |S11| = 0.9997 near 6 GHz
* at code 0 with vdd_lo off, so CE is two plates.
xce0 edc gnd cap_cmim w=50u l=50u   ; 3.75 pF each, Le-CE resonance near 8 GHz
xce1 edc gnd cap_cmim w=50u l=50u

* interstage
* Rls and Rlc damp the interstage and the load to keep K above 1.2 at
* fast_cold, at code 0 with vdd_lo off too, which is what limits the gain
* at slow_hot. Cc is drawn as large as its room allows (16 um).
xrls c1 mid gnd rppd w=0.5u l=3.0u   ; 1.68 kohm across Ls, lowers the Q that sets K near 54 GHz, as long as its room allows
xcm mid gnd cap_cmim w=35.5u l=35.5u   ; 1.9 pF, AC ground of Q2's emitter
xcc c1 b2 cap_cmim w=16.0u l=16.0u   ; 386 fF, with Q2's input a tapped match from c1

* stabilising feed S2
xrst2 vb2 t2 gnd rppd w=1u l=0.72u   ; 257 ohm, copied eight times in the replica feed
xct2 t2 b2 cap_cmim w=5.65u l=5.65u   ; 49 fF, resonates Lt2 near 65 GHz, above the band
xcb2 vb2 gnd cap_cmim w=30u l=30u   ; 1.35 pF, RF ground of the feed

* second stage, four fingers
* Q2 sets neither the noise nor the replica's ratio, so it runs 0.75 mA per
* finger, twice Q1's density. Its junction capacitances halve and its fT
* moves toward the device's peak, which lifts the interstage resonance into
* the band.
xq2_0 c2 b2 mid gnd npn13G2   ; 0.75 mA each
xq2_1 c2 b2 mid gnd npn13G2
xq2_2 c2 b2 mid gnd npn13G2
xq2_3 c2 b2 mid gnd npn13G2

* output
xrlc c2 vcc_rf gnd rppd w=0.5u l=3.0u   ; 1.68 kohm across Lc, as long as its room allows
xcout o2 rf_out cap_cmim w=5.03u l=5.03u   ; 39 fF, series arm of the output match with Lo
xrout rf_out gnd gnd rppd w=0.5u l=4.62u   ; 2.5 kohm keeps B1 above 0 where Cout opens

* supply decoupling
xcd0 vcc_rf gnd cap_cmim w=50u l=50u   ; four of 3.75 pF hold vcc_rf behind the bond wire
xcd1 vcc_rf gnd cap_cmim w=50u l=50u
xcd2 vcc_rf gnd cap_cmim w=50u l=50u
xcd3 vcc_rf gnd cap_cmim w=50u l=50u

.ends lna_core
