* Bias reference

.subckt bias_reference vcc_rf ibias idac gnd

* Set up the PTAT loop
* The PMOS mirror forces equal currents into the diode stack and into QB, so
* QB's 32 units against QA1's 4 drop VT ln 8 across R1. Each npn13G2 instance
* draws its own 10% area spread, and the repeated units keep sigma(dVBE)
* near 1.4 mV. The loop is positive with a gain near 1/(1 + ln 8).
* Self-heating is off (selft=0) in the reference's HBTs. Each carries 0.7 to
* 7 uA and would warm by under 0.1 K, while its thermal node would add 41
* nodes to every whole-circuit deck. The reference bench with it on, at tt,
* slow_cold and fast_cold, moved start-up by under 0.6 ns and ibias by under 0.5%.
xmb pb pb vcc_rf vcc_rf sg13_hv_pmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u   ; 21 uA, long for matching
xma a2 pb vcc_rf vcc_rf sg13_hv_pmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u
xmc nc pb vcc_rf vcc_rf sg13_hv_pmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u   ; PTAT copy to the sum
xqa2_0 a2 a2 a1 gnd npn13G2 selft=0
xqa2_1 a2 a2 a1 gnd npn13G2 selft=0
xqa2_2 a2 a2 a1 gnd npn13G2 selft=0
xqa2_3 a2 a2 a1 gnd npn13G2 selft=0
xqa1_0 a1 a1 gnd gnd npn13G2 selft=0
xqa1_1 a1 a1 gnd gnd npn13G2 selft=0
xqa1_2 a1 a1 gnd gnd npn13G2 selft=0
xqa1_3 a1 a1 gnd gnd npn13G2 selft=0
xqb_0 cb a1 eb gnd npn13G2 selft=0
xqb_1 cb a1 eb gnd npn13G2 selft=0
xqb_2 cb a1 eb gnd npn13G2 selft=0
xqb_3 cb a1 eb gnd npn13G2 selft=0
xqb_4 cb a1 eb gnd npn13G2 selft=0
xqb_5 cb a1 eb gnd npn13G2 selft=0
xqb_6 cb a1 eb gnd npn13G2 selft=0
xqb_7 cb a1 eb gnd npn13G2 selft=0
xqb_8 cb a1 eb gnd npn13G2 selft=0
xqb_9 cb a1 eb gnd npn13G2 selft=0
xqb_10 cb a1 eb gnd npn13G2 selft=0
xqb_11 cb a1 eb gnd npn13G2 selft=0
xqb_12 cb a1 eb gnd npn13G2 selft=0
xqb_13 cb a1 eb gnd npn13G2 selft=0
xqb_14 cb a1 eb gnd npn13G2 selft=0
xqb_15 cb a1 eb gnd npn13G2 selft=0
xqb_16 cb a1 eb gnd npn13G2 selft=0
xqb_17 cb a1 eb gnd npn13G2 selft=0
xqb_18 cb a1 eb gnd npn13G2 selft=0
xqb_19 cb a1 eb gnd npn13G2 selft=0
xqb_20 cb a1 eb gnd npn13G2 selft=0
xqb_21 cb a1 eb gnd npn13G2 selft=0
xqb_22 cb a1 eb gnd npn13G2 selft=0
xqb_23 cb a1 eb gnd npn13G2 selft=0
xqb_24 cb a1 eb gnd npn13G2 selft=0
xqb_25 cb a1 eb gnd npn13G2 selft=0
xqb_26 cb a1 eb gnd npn13G2 selft=0
xqb_27 cb a1 eb gnd npn13G2 selft=0
xqb_28 cb a1 eb gnd npn13G2 selft=0
xqb_29 cb a1 eb gnd npn13G2 selft=0
xqb_30 cb a1 eb gnd npn13G2 selft=0
xqb_31 cb a1 eb gnd npn13G2 selft=0
xbc pb vcg cb gnd sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; holds QB's VCE near 0.6 V
xr1 eb gnd gnd rppd w=2u l=19.7u   ; 2.6 kohm, 21 uA at 27 C

* Bias the NMOS cascodes
* vcg is one VGS and one VBE up, so the cascode sources sit near 0.65 V.
xrcg vcc_rf vcg gnd rppd w=0.5u l=250u   ; 7 uA
xmcg vcg vcg cgd gnd sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xqcg cgd cgd gnd gnd npn13G2 selft=0

* Add the VBE/RD current
* QD's base is two diodes up, so RD carries one VBE. RD against R1 sets the
* mix of CTAT and PTAT current that cancels both the VBE and the rppd slopes.
xqd_0 p0 a2 ed gnd npn13G2 selft=0
xqd_1 p0 a2 ed gnd npn13G2 selft=0
xqd_2 p0 a2 ed gnd npn13G2 selft=0
xqd_3 p0 a2 ed gnd npn13G2 selft=0
xqd_4 p0 a2 ed gnd npn13G2 selft=0
xqd_5 p0 a2 ed gnd npn13G2 selft=0
xqd_6 p0 a2 ed gnd npn13G2 selft=0
xqd_7 p0 a2 ed gnd npn13G2 selft=0
xrd ed gnd gnd rppd w=1u l=52.8u   ; 13.6 kohm, 52 uA at 27 C
xn1 nc nc gnd gnd sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xn2 n2d nc gnd gnd sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xn2c p0 vcg n2d gnd sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Mirror the sum to the outputs
* Every output finger is the master's finger, 4 um by 1 um so that the mirror
* keeps sigma(ibias) under 1.5%. The output pairs are cascoded from vcas so
* vb1 and the DAC's gate move ibias by little. vcas hangs from a resistor,
* not a current mirror, so it is low while the supply ramps and the cascodes
* conduct as soon as the loop starts.
xm0 p0 p0 vcc_rf vcc_rf sg13_hv_pmos w=64u l=1u ng=16 as=21.76p ad=21.76p ps=138.88u pd=138.88u   ; I0 = 72 uA in 16 fingers
xrcb vcas gnd gnd rppd w=0.5u l=107u   ; 55 kohm, 16 uA, holds vcas low while the supply ramps
xmcb vcas vcas vcc_rf vcc_rf sg13_hv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; weak, so the mirror keeps 0.7 V
xmib ib_s p0 vcc_rf vcc_rf sg13_hv_pmos w=436u l=1u ng=109 as=148.24p ad=148.24p ps=946.12u pd=946.12u   ; 109/16 of I0, 0.49 mA
xmibc ibias vcas ib_s ib_s sg13_hv_pmos w=218u l=0.5u ng=109 as=74.12p ad=74.12p ps=510.1u pd=510.1u
xmid id_s p0 vcc_rf vcc_rf sg13_hv_pmos w=90u l=1u ng=22 as=30.6p ad=30.6p ps=194.96u pd=194.96u   ; wider fingers give ibias/idac = 4.85
xmidc idac vcas id_s id_s sg13_hv_pmos w=45u l=0.5u ng=22 as=15.3p ad=15.3p ps=105u pd=105u

* Start the loop
* While pb sits at the rail, the long NMOS holds su low and the small PMOS
* feeds the diode stack. Once the loop runs, pb turns the sensing PMOS on and
* su rises to the rail, so the branch draws only the long NMOS's current.
xsdn su vcc_rf gnd gnd sg13_hv_nmos w=0.5u l=200u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsx su pb vcc_rf vcc_rf sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsu a2 su vcc_rf vcc_rf sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Decouple the mirror gates
xcpb pb gnd cap_cmim w=15u l=15u
xcp0 p0 gnd cap_cmim w=20u l=20u

.ends bias_reference
