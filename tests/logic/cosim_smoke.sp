Trim logic cosimulation smoke test

* Clock at 100 MHz
vclock_control clock_control 0 0
aclock clock_control clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[100e6 100e6] duty_cycle=0.5
+ init_phase=180 rise_delay=1e-11 fall_delay=1e-11

* Tester pins and the missing-reference switch
astimulus [rst_n trim_start trim_load missing tci4 tci3 tci2 tci1 tci0] stimulus
.model stimulus d_source input_file="cosim_smoke.vec"

* Trim logic
* d_cosim fills a vector from its most significant bit, so each bracket lists
* din[9] to din[0] and dout[8] to dout[0]. The library path is relative to
* the working directory, so run the deck from the project root.
atrim [tci4 tci3 tci2 tci1 tci0 comp trim_load trim_start rst_n clk]
+ [fail done strobe half code4 code3 code2 code1 code0] null trim_logic
.model trim_logic d_cosim simulation="build/logic/trim_sar_cosim.so" delay=1e-11

* Comparator decision
* The index is code + 32*missing. The current is above the threshold for
* codes 0 to 11, and at every code while the reference is missing.
aabove [code0 code1 code2 code3 code4 missing] above threshold
.model threshold d_lut table_values="1111111111110000000000000000000011111111111111111111111111111111"
+ rise_delay=1e-11 fall_delay=1e-11 input_load=1e-15

* Decide on the strobe rising edge and hold until the next one
alatch above strobe null null comp comp_bar latch
.model latch d_dff clk_delay=2e-9 set_delay=1e-11 reset_delay=1e-11 ic=0
+ rise_delay=1e-11 fall_delay=1e-11 data_load=1e-15 clk_load=1e-15

* Outputs on the 1.2 V rail for measurement
aoutputs [code0 code1 code2 code3 code4 half strobe done fail]
+ [v_code0 v_code1 v_code2 v_code3 v_code4 v_half v_strobe v_done v_fail] rail
.model rail dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1e-15
+ t_rise=2e-11 t_fall=2e-11

.control
set num_threads=1
tran 0.1n 720n
let failures = 0

* Check that the run reached its end
let stop_time = time[length(time) - 1]
if stop_time < 719e-9
  echo cosim_smoke: FAIL: the transient stopped early
  let failures = failures + 1
end

* Read the outputs as one word at each checkpoint
* Bit 0 is code[0] and bit 8 is trim_fail.
compose checkpoints values 20e-9 300e-9 400e-9 440e-9 700e-9
compose expected values 16 171 166 16 447
let index = 0
while index < length(checkpoints)
  let at_time = checkpoints[index]
  let word = 0
  let weight = 1
  set bits = ""
  foreach node v_code0 v_code1 v_code2 v_code3 v_code4 v_half v_strobe v_done v_fail
    let level = -1
    meas tran level find v($node) at=$&at_time
    let bit = level gt 0.6
    let word = word + weight * bit
    let weight = weight * 2
    set bits = "$&bit$bits"
  end
  let wanted = expected[index]
  if word = wanted
    echo cosim_smoke: at $&at_time s: fail done strobe half code $bits: ok
  else
    echo cosim_smoke: FAIL at $&at_time s: fail done strobe half code $bits: word $&word and not $&wanted
    let failures = failures + 1
  end
  let index = index + 1
end

* Count strobe pulses in each search and between them
* Every pulse is 10 ns wide against a 0.1 ns step, so each holds samples.
let high = v(v_strobe) gt 0.6
let samples = length(high)
let rises = (high[1, samples - 1] - high[0, samples - 2]) gt 0.5
let rise_time = time[1, samples - 1]
compose window_start values 0 60e-9 300e-9 460e-9
compose window_stop values 60e-9 300e-9 460e-9 720e-9
compose expected_strobes values 0 5 0 5
let index = 0
while index < length(window_start)
  let from_time = window_start[index]
  let to_time = window_stop[index]
  let wanted = expected_strobes[index]
  let inside = rises * (rise_time gt from_time) * (rise_time le to_time)
  let strobes = mean(inside) * length(inside)
  if strobes = wanted
    echo cosim_smoke: $&strobes strobes from $&from_time to $&to_time s: ok
  else
    echo cosim_smoke: FAIL: $&strobes strobes from $&from_time to $&to_time s and not $&wanted
    let failures = failures + 1
  end
  let index = index + 1
end

if failures > 0
  echo cosim_smoke: FAIL: $&failures checks failed
  quit 1
end
echo cosim_smoke: pass
quit 0
.endc

.end
