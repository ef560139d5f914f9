* Trim DAC

.subckt trim_dac vb1 idac d0 d1 d2 d3 d4 dh vdd_lo gnd

* reference diode, 16 units
* The units sit under a copy of a group's vb1 path, so their drains (sr)
* follow the unit drains of the groups at every corner and vdd_lo. While
* vdd_lo is absent the PMOS ties idac to sr, which keeps idac below 0.7 V.
xmsr sr idac gnd gnd sg13_lv_nmos w=25.6u l=6u ng=16 as=5.344p ad=4.864p ps=35.48u pd=31.68u   ; 16 units, one LSB is idac/16
xmwr wr vdd_lo sr gnd sg13_lv_nmos w=16u l=0.13u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u   ; 1 um per unit, as in the groups
xmcr idac vdd_lo wr gnd sg13_hv_nmos w=128u l=0.45u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u   ; 8 um per unit, as in the groups
xmpr sr vdd_lo idac idac sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; holds idac near 0.6 V while vdd_lo is absent

* Each group's units are fingers of one device. A switch pair steers their
* current to vb1 or dumps it into vdd_lo through two equal hv paths, so the
* unit drains hold still when a bit changes and no charge reaches idac. The
* hv gates are on vdd_lo, so nothing sinks from vb1 while vdd_lo is absent.
* Groups 1 to 4 and the half unit scale every width with their unit count.

* bit 0, 1 unit
xms0 s0 idac gnd gnd sg13_lv_nmos w=1.6u l=6u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u   ; 6 um long for 0.8% sigma, short enough for idac to charge the gates fast
xmw0 w0 d0 s0 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 1 um per unit, under 20 mV
xmc0 vb1 vdd_lo w0 gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; 8 um per unit keeps s0 above 0.26 V at 1.08 V
xmz0 vdd_lo vdd_lo z0 gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; same as the cascode
xmu0 z0 b0 s0 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as the vb1 switch
xpb0 b0 d0 vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; small inverter for the dump gate
xnb0 b0 d0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; half the PMOS width

* bit 1, 2 units
xms1 s1 idac gnd gnd sg13_lv_nmos w=3.2u l=6u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u
xmw1 w1 d1 s1 gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmc1 vb1 vdd_lo w1 gnd sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmz1 vdd_lo vdd_lo z1 gnd sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmu1 z1 b1 s1 gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xpb1 b1 d1 vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb1 b1 d1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 2, 4 units
xms2 s2 idac gnd gnd sg13_lv_nmos w=6.4u l=6u ng=4 as=1.696p ad=1.216p ps=11.72u pd=7.92u
xmw2 w2 d2 s2 gnd sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xmc2 vb1 vdd_lo w2 gnd sg13_hv_nmos w=32u l=0.45u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmz2 vdd_lo vdd_lo z2 gnd sg13_hv_nmos w=32u l=0.45u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmu2 z2 b2 s2 gnd sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xpb2 b2 d2 vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb2 b2 d2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 3, 8 units
xms3 s3 idac gnd gnd sg13_lv_nmos w=12.8u l=6u ng=8 as=2.912p ad=2.432p ps=19.64u pd=15.84u
xmw3 w3 d3 s3 gnd sg13_lv_nmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xmc3 vb1 vdd_lo w3 gnd sg13_hv_nmos w=64u l=0.45u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xmz3 vdd_lo vdd_lo z3 gnd sg13_hv_nmos w=64u l=0.45u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xmu3 z3 b3 s3 gnd sg13_lv_nmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xpb3 b3 d3 vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb3 b3 d3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 4, 16 units
xms4 s4 idac gnd gnd sg13_lv_nmos w=25.6u l=6u ng=16 as=5.344p ad=4.864p ps=35.48u pd=31.68u
xmw4 w4 d4 s4 gnd sg13_lv_nmos w=16u l=0.13u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xmc4 vb1 vdd_lo w4 gnd sg13_hv_nmos w=128u l=0.45u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u
xmz4 vdd_lo vdd_lo z4 gnd sg13_hv_nmos w=128u l=0.45u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u
xmu4 z4 b4 s4 gnd sg13_lv_nmos w=16u l=0.13u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xpb4 b4 d4 vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb4 b4 d4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* half unit
xmsh sh idac gnd gnd sg13_lv_nmos w=0.8u l=6u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   ; half width, same length
xmwh wh dh sh gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; smallest switch, drop under 10 mV
xmch vb1 vdd_lo wh gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 8 um per unit
xmzh vdd_lo vdd_lo zh gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmuh zh bh sh gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as the vb1 switch
xpbh bh dh vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbh bh dh gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends trim_dac
