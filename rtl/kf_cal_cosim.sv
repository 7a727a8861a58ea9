// ---------------------------------------------------------------------------
// kf_cal_cosim.sv  kf_cal with one input and one output vector
// ---------------------------------------------------------------------------

// vlnggen reorders scalar ports, so d_cosim sees exactly one vector each way.
// The d_cosim instance lists each vector from its top bit down.
module kf_cal_cosim (
  input  logic [2:0]  din,
  output logic [12:0] dout
);

  kf_cal u_kf_cal (
    .clk            (din[0]),
    .en             (din[1]),
    .cmp            (din[2]),
    .code           (dout[5:0]),
    .init           (dout[6]),
    .cal_en         (dout[7]),
    .ramp_rst       (dout[8]),
    .done           (dout[9]),
    .ramp_settle    (dout[10]),
    .ramp_short     (dout[11]),
    .reg_en         (dout[12])
  );

endmodule
