// Trim logic for d_cosim

module trim_sar_cosim (
  input  logic [9:0] din,
  output logic [8:0] dout
);

  trim_sar search (
    .clk          (din[0]),
    .rst_n        (din[1]),
    .trim_start   (din[2]),
    .trim_load    (din[3]),
    .comp         (din[4]),
    .trim_code_in (din[9:5]),
    .code         (dout[4:0]),
    .half         (dout[5]),
    .strobe       (dout[6]),
    .trim_done    (dout[7]),
    .trim_fail    (dout[8])
  );

endmodule
