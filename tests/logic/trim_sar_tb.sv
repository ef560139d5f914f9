// Trim search testbench

`timescale 1ns / 1ps

module trim_sar_tb;

  localparam real PERIOD = 10.0;
  localparam int CYCLE_LIMIT = 20;
  localparam int SEARCH_CYCLES = 18;
  localparam int WATCHDOG_CYCLES = 20000;
  localparam int BOUNDARIES[5] = '{1, 8, 16, 24, 31};
  localparam int RETRIGGERS[2] = '{6, 14};

  // Core current in uA at code 0, and one DAC step
  localparam real CURRENT_CODE0 = 4200.0;
  localparam real LSB = 75.0;

  typedef enum int {
    NORMAL,
    STUCK_HIGH,
    STUCK_LOW
  } comparator_mode_t;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       trim_start = 1'b0;
  logic       trim_load = 1'b0;
  logic [4:0] trim_code_in = 5'b00000;
  logic       comp = 1'b0;
  logic [4:0] code;
  logic       half;
  logic       strobe;
  logic       trim_done;
  logic       trim_fail;

  int               failures = 0;
  int               cycle = 0;
  real              threshold = 0.0;
  comparator_mode_t comparator_mode = NORMAL;
  bit               search_open = 1'b0;
  int               strobe_count = 0;
  int               done_rises = 0;
  logic [4:0]       expected_trial = 5'b10000;
  logic [4:0]       trial_bit = 5'b10000;
  logic [5:0]       dac_inputs = 6'b000000;
  int               last_change_cycle = 0;

  trim_sar dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .trim_start   (trim_start),
    .trim_load    (trim_load),
    .trim_code_in (trim_code_in),
    .comp         (comp),
    .code         (code),
    .half         (half),
    .strobe       (strobe),
    .trim_done    (trim_done),
    .trim_fail    (trim_fail)
  );

  // Run the clock with a cycle-count watchdog
  always begin
    #(PERIOD / 2.0) clk = ~clk;
    if (clk) begin
      cycle++;
      if (cycle > WATCHDOG_CYCLES) begin
        $display("FAIL: watchdog after %0d cycles", WATCHDOG_CYCLES);
        failures++;
        $finish;
      end
    end
  end

  // Model the core current
  function automatic real core_current(input logic [4:0] dac_code, input logic half_unit);
    return CURRENT_CODE0 - LSB * real'(dac_code) - (half_unit ? LSB / 2.0 : 0.0);
  endfunction

  // Decide as the comparator would
  function automatic logic decision(input logic [4:0] dac_code, input logic half_unit);
    case (comparator_mode)
      STUCK_HIGH: return 1'b1;
      STUCK_LOW:  return 1'b0;
      default:    return core_current(dac_code, half_unit) > threshold;
    endcase
  endfunction

  // Count one check
  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  // Name a result
  function automatic string verdict(input bit passed);
    if (passed) return "ok";
    return "MISS";
  endfunction

  // Track the cycle in which the DAC inputs last moved
  always @(posedge clk) begin
    #1;
    if ({code, half} !== dac_inputs) begin
      dac_inputs = {code, half};
      last_change_cycle = cycle;
    end
  end

  // Count trim_done rising edges
  always @(posedge trim_done) done_rises++;

  // Latch a decision on each strobe
  // The latch output moves 2 ns after the edge, well inside the strobe cycle,
  // so logic that samples comp at the strobe rising edge sees the old decision.
  always @(posedge strobe) begin
    logic latched;
    #1.5;
    latched = decision(code, half);
    check(search_open, $sformatf("strobe outside a search at cycle %0d", cycle));
    check(code === expected_trial,
          $sformatf("trial code %b, expected %b", code, expected_trial));
    check(half === 1'b0, "half unit on during a search");
    check(cycle - last_change_cycle >= 2,
          $sformatf("trial code %b set %0d cycles before the strobe, expected 2 or more",
                    code, cycle - last_change_cycle));
    strobe_count++;
    expected_trial = (latched ? code : (code & ~trial_bit)) | (trial_bit >> 1);
    trial_bit = trial_bit >> 1;
    #0.5 comp = latched;
  end

  // Wait a number of clock cycles
  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // Raise trim_start off the clock grid and wait for trim_done
  // A retrigger cycle above zero pulses trim_start once more during the search.
  task automatic run_search(input int retrigger_cycle, output int cycles);
    int rises_before;
    rises_before = done_rises;
    strobe_count = 0;
    expected_trial = 5'b10000;
    trial_bit = 5'b10000;
    @(posedge clk);
    #3.3;
    trim_start = 1'b1;
    search_open = 1'b1;
    cycles = 0;
    while (done_rises == rises_before && cycles < 2 * CYCLE_LIMIT) begin
      @(posedge clk);
      cycles++;
      #0.5;
      if (cycles == 3) trim_start = 1'b0;
      if (retrigger_cycle > 0 && cycles == retrigger_cycle) trim_start = 1'b1;
      if (retrigger_cycle > 0 && cycles == retrigger_cycle + 2) trim_start = 1'b0;
    end
    search_open = 1'b0;
    trim_start = 1'b0;
    check(done_rises == rises_before + 1, "trim_done never rose");
    check(cycles <= CYCLE_LIMIT,
          $sformatf("search took %0d cycles, limit %0d", cycles, CYCLE_LIMIT));
    check(cycles == SEARCH_CYCLES,
          $sformatf("search took %0d cycles, the sequence has %0d", cycles, SEARCH_CYCLES));
    check(strobe_count == 5, $sformatf("%0d strobes in a search", strobe_count));
    #1;
  endtask

  // Check every output against an expected result
  task automatic check_outputs(input string label, input logic [4:0] expected_code,
                               input logic expected_half, input logic expected_done,
                               input logic expected_fail);
    int failures_before;
    failures_before = failures;
    check(code === expected_code, $sformatf("%s: code %b, expected %b", label, code, expected_code));
    check(half === expected_half, $sformatf("%s: half %b, expected %b", label, half, expected_half));
    check(trim_done === expected_done,
          $sformatf("%s: trim_done %b, expected %b", label, trim_done, expected_done));
    check(trim_fail === expected_fail,
          $sformatf("%s: trim_fail %b, expected %b", label, trim_fail, expected_fail));
    check(strobe === 1'b0, $sformatf("%s: strobe high after the search", label));
    $display("%s: code %b half %b done %b fail %b: %s", label, code, half, trim_done, trim_fail,
             verdict(failures == failures_before));
  endtask

  // Search at one threshold and check the result
  task automatic search_threshold(input string label, input real level, input int expected_code);
    int cycles;
    logic rail;
    real above;
    real centred;
    comparator_mode = NORMAL;
    threshold = level;
    run_search(0, cycles);
    rail = (expected_code == 0) || (expected_code == 31);
    above = core_current(code, 1'b0) - threshold;
    centred = core_current(code, half) - threshold;
    check_outputs($sformatf("%s, %0d cycles", label, cycles), 5'(expected_code), 1'b1, 1'b1, rail);
    check(above > 0.0 && above <= LSB,
          $sformatf("%s: %0.2f LSB above the threshold before the half unit", label, above / LSB));
    check(centred >= -LSB / 2.0 && centred <= LSB / 2.0,
          $sformatf("%s: %0.2f LSB from the threshold with the half unit", label, centred / LSB));
  endtask

  // Load a stored code
  task automatic load_code(input logic [4:0] stored);
    trim_code_in = stored;
    @(posedge clk);
    #6.1;
    trim_load = 1'b1;
    wait_cycles(3);
    trim_load = 1'b0;
    wait_cycles(3);
  endtask

  // Apply and release rst_n off the clock grid
  task automatic pulse_reset();
    @(posedge clk);
    #2.7;
    rst_n = 1'b0;
    #1;
    check_outputs("reset asserted", 5'b10000, 1'b0, 1'b0, 1'b0);
    wait_cycles(2);
    #4.4;
    rst_n = 1'b1;
    wait_cycles(2);
  endtask

  initial begin
    int cycles;
    logic [4:0] readout;

    $display("trim_sar testbench: reset");
    wait_cycles(3);
    check_outputs("reset held", 5'b10000, 1'b0, 1'b0, 1'b0);
    #3.1;
    rst_n = 1'b1;
    wait_cycles(4);
    check_outputs("reset released", 5'b10000, 1'b0, 1'b0, 1'b0);

    // Sweep every threshold code
    // The threshold sits half an LSB below the current at the expected code,
    // so codes 0 and 31 end on a rail and must raise trim_fail.
    $display("trim_sar testbench: threshold sweep");
    for (int target = 0; target < 32; target++) begin
      search_threshold($sformatf("threshold code %0d", target),
                       CURRENT_CODE0 - LSB * (real'(target) + 0.5), target);
    end

    // Place thresholds on code boundaries
    // An exact tie reads low, so the search keeps the code below the boundary.
    $display("trim_sar testbench: code boundaries");
    foreach (BOUNDARIES[i]) begin
      search_threshold($sformatf("threshold on boundary %0d", BOUNDARIES[i]),
                       CURRENT_CODE0 - LSB * real'(BOUNDARIES[i]), BOUNDARIES[i] - 1);
    end
    search_threshold("threshold just below boundary 16",
                     CURRENT_CODE0 - LSB * 16.0 - 0.001, 16);
    search_threshold("threshold just above boundary 16",
                     CURRENT_CODE0 - LSB * 16.0 + 0.001, 15);

    // Stick the comparator at each level
    $display("trim_sar testbench: comparator stuck");
    comparator_mode = STUCK_HIGH;
    run_search(0, cycles);
    check_outputs($sformatf("comparator stuck high, %0d cycles", cycles), 5'b11111, 1'b1, 1'b1, 1'b1);
    comparator_mode = STUCK_LOW;
    run_search(0, cycles);
    check_outputs($sformatf("comparator stuck low, %0d cycles", cycles), 5'b00000, 1'b1, 1'b1, 1'b1);

    // Load a code after a failed search
    $display("trim_sar testbench: load clears trim_fail");
    load_code(5'b00111);
    check_outputs("load after failed search", 5'b00111, 1'b1, 1'b1, 1'b0);

    // Retrigger trim_start during a search
    $display("trim_sar testbench: trim_start during a search");
    comparator_mode = NORMAL;
    threshold = CURRENT_CODE0 - LSB * 21.5;
    foreach (RETRIGGERS[i]) begin
      run_search(RETRIGGERS[i], cycles);
      check_outputs($sformatf("trim_start again at cycle %0d, %0d cycles", RETRIGGERS[i], cycles),
                    5'd21, 1'b1, 1'b1, 1'b0);
      wait_cycles(30);
      check_outputs("30 cycles later", 5'd21, 1'b1, 1'b1, 1'b0);
    end

    // Pulse trim_load during a search
    $display("trim_sar testbench: trim_load during a search");
    threshold = CURRENT_CODE0 - LSB * 9.5;
    fork
      run_search(0, cycles);
      begin
        trim_code_in = 5'b11100;
        wait_cycles(7);
        trim_load = 1'b1;
        wait_cycles(3);
        trim_load = 1'b0;
      end
    join
    check_outputs($sformatf("trim_load during a search, %0d cycles", cycles), 5'd9, 1'b1, 1'b1, 1'b0);

    // Raise trim_start and trim_load together while idle
    $display("trim_sar testbench: trim_start and trim_load together");
    threshold = CURRENT_CODE0 - LSB * 26.5;
    trim_code_in = 5'b00011;
    fork
      run_search(0, cycles);
      begin
        @(posedge clk);
        #3.3;
        trim_load = 1'b1;
        wait_cycles(3);
        trim_load = 1'b0;
      end
    join
    check_outputs($sformatf("trim_start and trim_load together, %0d cycles", cycles), 5'd26,
                  1'b1, 1'b1, 1'b0);

    // Measure the search length
    $display("trim_sar testbench: search length");
    threshold = CURRENT_CODE0 - LSB * 3.5;
    run_search(0, cycles);
    check_outputs("search length", 5'd3, 1'b1, 1'b1, 1'b0);
    $display("search length: %0d cycles from the trim_start edge to trim_done, limit %0d: %s",
             cycles, CYCLE_LIMIT, verdict(cycles <= CYCLE_LIMIT));

    // Restore a searched code after power-up
    $display("trim_sar testbench: restore after power-up");
    threshold = CURRENT_CODE0 - LSB * 11.5;
    run_search(0, cycles);
    check_outputs("search before power-down", 5'd11, 1'b1, 1'b1, 1'b0);
    readout = code;
    pulse_reset();
    check_outputs("after power-up", 5'b10000, 1'b0, 1'b0, 1'b0);
    load_code(readout);
    check_outputs($sformatf("restored code %b", readout), readout, 1'b1, 1'b1, 1'b0);
    wait_cycles(30);
    check_outputs("restored code held", readout, 1'b1, 1'b1, 1'b0);

    // Hold trim_start high through reset
    $display("trim_sar testbench: trim_start held through reset");
    trim_start = 1'b1;
    pulse_reset();
    wait_cycles(30);
    check_outputs("trim_start held high through reset", 5'b10000, 1'b0, 1'b0, 1'b0);
    trim_start = 1'b0;
    wait_cycles(4);

    $finish;
  end

  // Report the count last, after the simulator's own $finish line
  final $display("failures = %0d", failures);

endmodule
