* Trim DAC

.subckt trim_dac vb1 d0 d1 d2 d3 d4 dh vcc_rf vdd_lo gnd

* reference branch
* About 48 uA from vcc_rf through rppd, so the unit current follows supply
* and sheet resistance the way the bias current through RB does.
xrref vcc_rf vg gnd rppd w=0.5u l=72u   ; about 37 kohm
xmref0 vg vg gnd gnd sg13_lv_nmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; four, each 5/6 of a unit sink
xmref1 vg vg gnd gnd sg13_lv_nmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmref2 vg vg gnd gnd sg13_lv_nmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmref3 vg vg gnd gnd sg13_lv_nmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcvg vg gnd cap_cmim w=10u l=10u   ; holds vg against gate kick from the switches

* Each group is its own unit sources, which set the current and its
* matching, under one switch and one hv cascode with a finger per unit.
* The cascode gate is vdd_lo, so every sink is off while vdd_lo is absent
* and the lv drains stay below vdd_lo less a threshold.

* bit 0, 1 unit
xms0_0 s0 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u   ; 21.6 um2 keeps a unit's sigma under 1%
xmw0 w0 d0 s0 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc0 vb1 vdd_lo w0 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 1, 2 units
xms1_0 s1 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms1_1 s1 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xmw1 w1 d1 s1 gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmc1 vb1 vdd_lo w1 gnd sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* bit 2, 4 units
xms2_0 s2 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms2_1 s2 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms2_2 s2 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms2_3 s2 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xmw2 w2 d2 s2 gnd sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xmc2 vb1 vdd_lo w2 gnd sg13_hv_nmos w=4u l=0.45u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* bit 3, 8 units
xms3_0 s3 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms3_1 s3 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms3_2 s3 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms3_3 s3 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms3_4 s3 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms3_5 s3 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms3_6 s3 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms3_7 s3 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xmw3 w3 d3 s3 gnd sg13_lv_nmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.6u pd=11u
xmc3 vb1 vdd_lo w3 gnd sg13_hv_nmos w=8u l=0.45u ng=8 as=1.82p ad=1.52p ps=13.6u pd=11u

* bit 4, 16 units
xms4_0 s4 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms4_1 s4 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms4_2 s4 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms4_3 s4 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms4_4 s4 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms4_5 s4 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms4_6 s4 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms4_7 s4 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms4_8 s4 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms4_9 s4 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms4_10 s4 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms4_11 s4 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms4_12 s4 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms4_13 s4 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms4_14 s4 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xms4_15 s4 vg gnd gnd sg13_lv_nmos w=7.2u l=3u as=2.45p ad=2.45p ps=15.08u pd=15.08u
xmw4 w4 d4 s4 gnd sg13_lv_nmos w=16u l=0.13u ng=16 as=3.34p ad=3.04p ps=24.7u pd=22.1u
xmc4 vb1 vdd_lo w4 gnd sg13_hv_nmos w=16u l=0.45u ng=16 as=3.34p ad=3.04p ps=24.7u pd=22.1u

* half unit
xmsh sh vg gnd gnd sg13_lv_nmos w=3.6u l=3u as=1.22p ad=1.22p ps=7.88u pd=7.88u   ; half width, same length
xmwh wh dh sh gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmch vb1 vdd_lo wh gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends trim_dac
