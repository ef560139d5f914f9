* Trim comparator

.subckt comparator inp inn strobe out vdd_lo gnd

* strobe inverter
* wide enough to switch the tail and four reset switches within the strobe edge
xstrobe_p reset strobe vdd_lo vdd_lo sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xstrobe_n reset strobe gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* tail
* weak on purpose, which keeps the input pair near weak inversion and its gm/Id high while it integrates
xtail tail reset vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* full current for regeneration, switched on by boost once both mid nodes are high
xtail_boost tail boost vdd_lo vdd_lo sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* detect both mid nodes high, a nand with strobe
* minimum pull-ups against the three-high stack, which trips at about 0.7 V on both mid nodes, a few
* hundred picoseconds after the cross-coupled pmos start to conduct
xboth_p_inp both_high_b mid_inp vdd_lo vdd_lo sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xboth_p_inn both_high_b mid_inn vdd_lo vdd_lo sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xboth_p_strobe both_high_b strobe vdd_lo vdd_lo sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* small, because every femtofarad here slows the integration, and two stacks with the inputs swapped
* load both mid nodes equally
xboth_n_inp_top both_high_b mid_inp both_stack_inp gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xboth_n_inp_bottom both_stack_inp mid_inn both_foot gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xboth_n_inn_top both_high_b mid_inn both_stack_inn gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xboth_n_inn_bottom both_stack_inn mid_inp both_foot gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the stack width because both stacks share it
xboth_foot both_foot strobe gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* one stage of gain between the nand and its two drivers
xboth_inv_p both_high both_high_b vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xboth_inv_n both_high both_high_b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost driver
* fast both ways, for the gate of the strong tail only
xboost_p boost both_high vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xboost_n boost both_high gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair
* 20 um2 each for about 0.7 mV of threshold offset, with L well above minimum to keep the 2 nm length
* mismatch small
xinp mid_inp inp tail vdd_lo sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xinn mid_inn inn tail vdd_lo sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* kickback cancellers
* The input pair's channel draws about 120 fC from each input at every decision and returns it at
* reset. Each input therefore also drives PMOS whose channel empties as that channel fills, and the
* two inputs recover from what is left at different rates because their source networks differ.
* The 32u pair follows the strong tail and the 6u pair follows the weak one. The two drivers below
* are slowed to the rate at which each tail fills the input pair.
xcancel_inp cancel inp cancel vdd_lo sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xcancel_inn cancel inn cancel vdd_lo sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xcancel_early_inp early inp early vdd_lo sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xcancel_early_inn early inn early vdd_lo sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* canceller drivers
* a 1u pull-down against 64u of canceller channel sets the fall time, and the pull-up resets quickly
xcancel_p cancel both_high vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xcancel_n cancel both_high gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* a long 0.3u pull-down falls in 0.5 to 1 ns, about as fast as the weak tail fills the input pair
xearly_p early strobe vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xearly_n early strobe gnd gnd sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cross-coupled pmos
* 2 um2 each, whose threshold offset is divided by the gain of the input pair
xcross_p_inp latch_inp latch_inn mid_inp vdd_lo sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xcross_p_inn latch_inn latch_inp mid_inn vdd_lo sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* cross-coupled nmos
* 1.8 um2 each, because larger ones slow the latch more than they lower the offset
xcross_n_inp latch_inp latch_inn gnd gnd sg13_lv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcross_n_inn latch_inn latch_inp gnd gnd sg13_lv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* reset switches
* narrow for the least charge injection and injection mismatch, and still reset within 2 ns of the falling strobe
xreset_mid_inp mid_inp reset gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreset_mid_inn mid_inn reset gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreset_latch_inp latch_inp reset gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreset_latch_inn latch_inn reset gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* latch output inverters
* skewed to a threshold well above the common-mode rise of both latch nodes, which keeps either from firing early
xset_p set_b latch_inn vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xset_n set_b latch_inn gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_p clear_b latch_inp vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclear_n clear_b latch_inp gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nand sr latch
* small, because out drives only one sg13g2_buf_1 input and the other nand
xout_p1 out set_b vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_p2 out out_b vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_n1 out set_b out_stack gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_n2 out_stack out_b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_b_p1 out_b clear_b vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_b_p2 out_b out vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_b_n1 out_b clear_b out_b_stack gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_b_n2 out_b_stack out gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
