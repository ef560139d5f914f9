// Trim logic reset test

`timescale 1ns / 1ps

module trim_sar_reset_tb;

  localparam real PERIOD = 10.0;

  logic       clk;
  logic       rst_n;
  logic       trim_start;
  logic       trim_load;
  logic [4:0] trim_code_in;
  logic       comp;
  logic       clock_enable;
  wire  [4:0] code;
  wire        half;
  wire        strobe;
  wire        trim_done;
  wire        trim_fail;

  integer unknown_outputs;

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

  // Run the clock while enabled
  always begin
    #(PERIOD / 2.0);
    if (clock_enable) clk = ~clk;
  end

  // Count output bits that are X or Z
  task count_unknown(input [8*64-1:0] label);
    reg [8:0] outputs;
    integer   unknown;
    integer   i;
    begin
      outputs = {trim_fail, trim_done, strobe, half, code};
      unknown = 0;
      for (i = 0; i < 9; i = i + 1)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown = unknown + 1;
      unknown_outputs = unknown_outputs + unknown;
      $display("%0s: fail done strobe half code %b, %0d unknown", label, outputs, unknown);
    end
  endtask

  // Drive every input but rst_n to one level
  task drive_inputs(input value);
    begin
      trim_start   = value;
      trim_load    = value;
      comp         = value;
      trim_code_in = {5{value}};
    end
  endtask

  initial begin
    unknown_outputs = 0;
    clock_enable = 1'b0;
    clk = 1'b0;
    rst_n = 1'b1;
    drive_inputs(1'b0);

    // Assert rst_n before any clock edge
    #2 rst_n = 1'b0;
    #3 count_unknown("rst_n low, inputs 0, no clock edge yet");

    // Clock with the inputs at 0
    clock_enable = 1'b1;
    repeat (4) @(posedge clk);
    #1 count_unknown("rst_n low, inputs 0, 4 clock cycles");

    // Clock with the inputs at X
    drive_inputs(1'bx);
    repeat (4) @(posedge clk);
    #1 count_unknown("rst_n low, inputs X, 4 clock cycles");

    // Hold the clock at X as well
    clock_enable = 1'b0;
    #3 clk = 1'bx;
    #20 count_unknown("rst_n low, inputs and clk X");
    clk = 1'b0;
    #10 clk = 1'bx;
    #10 clk = 1'b1;
    #10 clk = 1'bx;
    #10 count_unknown("rst_n low, clk toggling through X");

    // Release rst_n with the inputs idle
    clk = 1'b0;
    drive_inputs(1'b0);
    clock_enable = 1'b1;
    repeat (2) @(posedge clk);
    #3.7 rst_n = 1'b1;
    @(posedge clk);
    #1 count_unknown("rst_n released, 1 clock cycle");
    repeat (4) @(posedge clk);
    #1 count_unknown("rst_n released, 5 clock cycles");
    repeat (40) @(posedge clk);
    #1 count_unknown("rst_n released, 45 clock cycles");

    $finish;
  end

  // Report the count last, after the simulator's own $finish line
  final $display("unknown_outputs = %0d", unknown_outputs);

endmodule
