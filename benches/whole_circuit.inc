* Whole circuit with the trim logic

* supplies ramped through bond wires
vsup sup 0 pwl(0 0 {tramp} {vdd})
lbw sup sup_r 1n
rbw sup_r vcc_rf 0.5
vsuplo suplo 0 pwl(0 0 {tramp} {vdd_lo})
lbwlo suplo suplo_r 1n
rbwlo suplo_r vdd_lo 0.5

* tester reference current
iiref 0 iref {iref_val}
rtester iref 0 1meg
ctester iref 0 2p

* tester inputs through kit buffers
vclk clk_src 0 pulse(0 {vdd_lo} 5n 100p 100p 4.9n 10n)
vrst rst_src 0 pwl(0 0 40n 0 40.1n {vdd_lo})
vstart start_src 0 pwl(0 0 100n 0 100.1n {vdd_lo*(1-loadat)})
vload load_src 0 pwl(0 0 100n 0 100.1n {vdd_lo*loadat})
* The stored code is static during a run, so it needs no buffer.
vcodein4 codein4_pad 0 {vdd_lo*codein4}
vcodein3 codein3_pad 0 {vdd_lo*codein3}
vcodein2 codein2_pad 0 {vdd_lo*codein2}
vcodein1 codein1_pad 0 {vdd_lo*codein1}
vcodein0 codein0_pad 0 {vdd_lo*codein0}
xbclk clk_pad clk_src vdd_lo 0 sg13g2_buf_1
xbrst rst_pad rst_src vdd_lo 0 sg13g2_buf_1
xbstart start_pad start_src vdd_lo 0 sg13g2_buf_1
xbload load_pad load_src vdd_lo 0 sg13g2_buf_1

* trim logic
* d_cosim fills each vector from its most significant bit.
ain [codein4_pad codein3_pad codein2_pad codein1_pad codein0_pad comp_pad load_pad start_pad rst_pad clk_pad]
+ [dig_tci4 dig_tci3 dig_tci2 dig_tci1 dig_tci0 dig_comp dig_load dig_start dig_rst_n dig_clk] to_logic
.model to_logic adc_bridge in_low={0.3*vdd_lo} in_high={0.7*vdd_lo} rise_delay=10p fall_delay=10p
atrim [dig_tci4 dig_tci3 dig_tci2 dig_tci1 dig_tci0 dig_comp dig_load dig_start dig_rst_n dig_clk]
+ [dig_fail dig_done dig_strobe dig_half dig_code4 dig_code3 dig_code2 dig_code1 dig_code0] null trim_logic
.model trim_logic d_cosim simulation="$ROOT/build/logic/trim_sar_cosim.so" delay=10p
aout [dig_fail dig_done dig_strobe dig_half dig_code4 dig_code3 dig_code2 dig_code1 dig_code0]
+ [trim_fail trim_done strobe_d half_d cd4 cd3 cd2 cd1 cd0] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd_lo} out_undef={vdd_lo/2} input_load=1f t_rise=50p t_fall=50p

xdut rf_in rf_out vcc_rf vdd_lo 0 iref cd0 cd1 cd2 cd3 cd4 half_d strobe_d comp_pad rielna
