// Single-vector wrapper of cal_sar for d_cosim.

module cal_sar_cosim (
    input  logic [4:0] din,  // {MODE_LOW, CLK, RST_N, CAL_EN, CMP}
    output logic [8:0] dout  // {CMP_EN, CAL_DONE, TRIM[6:0]}
);

  cal_sar sar (
      .CLK     (din[3]),
      .RST_N   (din[2]),
      .CAL_EN  (din[1]),
      .CMP     (din[0]),
      .MODE_LOW(din[4]),
      .TRIM    (dout[6:0]),
      .CAL_DONE(dout[7]),
      .CMP_EN  (dout[8])
  );

endmodule
