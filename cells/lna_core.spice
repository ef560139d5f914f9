* LNA core

.subckt lna_core rf_in g1 b1 t1 e1 edc c1 mid b2 t2 c2 o2 rf_out vb1 vb2 vcc_rf gnd

* input
xcin rf_in g1 cap_cmim w=5.65u l=5.65u   ; DC block, part of the input match with Lg

* stabilising feed S1
* Rstab holds Q1's base positive below 30 GHz, where the RE-CE emitter is
* capacitive. The tank (Ct1 with the outside line Lt1) resonates at 60 GHz,
* where the branch is well above 1 kohm and costs little noise.
xrst1 vb1 t1 gnd rppd w=1u l=3.47u   ; 968 ohm
xct1 t1 b1 cap_cmim w=6.13u l=6.13u   ; resonates Lt1 at 60 GHz
xcb1 vb1 gnd cap_cmim w=30u l=30u   ; RF ground of the feed

* first stage, eight fingers in a row
xq1_0 c1 b1 e1 gnd npn13G2   ; 0.375 mA each, near the fT knee of current
xq1_1 c1 b1 e1 gnd npn13G2
xq1_2 c1 b1 e1 gnd npn13G2
xq1_3 c1 b1 e1 gnd npn13G2
xq1_4 c1 b1 e1 gnd npn13G2
xq1_5 c1 b1 e1 gnd npn13G2
xq1_6 c1 b1 e1 gnd npn13G2
xq1_7 c1 b1 e1 gnd npn13G2

* emitter DC network below Le
* Four array units in parallel drop 0.30 V at 3 mA, which divides the HBT
* area mismatch by about 12. CE keeps RE out of the 60 GHz path.
xre0 edc gnd gnd rppd w=2u l=2.8u
xre1 edc gnd gnd rppd w=2u l=2.8u
xre2 edc gnd gnd rppd w=2u l=2.8u
xre3 edc gnd gnd rppd w=2u l=2.8u
xce edc gnd cap_cmim w=50.00u l=50.00u   ; 3.75 pF

* interstage
xrls c1 mid gnd rppd w=0.5u l=2.06u   ; 1199 ohm across Ls, lowers the Q that sets K near 45 GHz
xcm mid gnd cap_cmim w=40u l=40u   ; AC ground of Q2's emitter
xcc c1 b2 cap_cmim w=8.00u l=8.00u   ; carries c1 to Q2's base

* stabilising feed S2
xrst2 vb2 t2 gnd rppd w=1u l=0.72u   ; 257 ohm
xct2 t2 b2 cap_cmim w=5.12u l=5.12u
xcb2 vb2 gnd cap_cmim w=30u l=30u

* second stage
xq2_0 c2 b2 mid gnd npn13G2
xq2_1 c2 b2 mid gnd npn13G2
xq2_2 c2 b2 mid gnd npn13G2
xq2_3 c2 b2 mid gnd npn13G2
xq2_4 c2 b2 mid gnd npn13G2
xq2_5 c2 b2 mid gnd npn13G2
xq2_6 c2 b2 mid gnd npn13G2
xq2_7 c2 b2 mid gnd npn13G2

* output
xrlc c2 vcc_rf gnd rppd w=0.5u l=1.47u   ; 897 ohm across Lc
xcout o2 rf_out cap_cmim w=4.38u l=4.38u
xrout rf_out gnd gnd rppd w=0.5u l=2.65u   ; 1500 ohm keeps B1 above 0 where Cout opens

* supply decoupling
xcd0 vcc_rf gnd cap_cmim w=50u l=50u
xcd1 vcc_rf gnd cap_cmim w=50u l=50u
xcd2 vcc_rf gnd cap_cmim w=50u l=50u
xcd3 vcc_rf gnd cap_cmim w=50u l=50u

.ends lna_core
