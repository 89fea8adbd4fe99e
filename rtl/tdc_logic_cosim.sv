// TDC logic for ngspice cosimulation

`timescale 1ps/1ps

module tdc_logic_cosim (
  input  wire [16:0] din,
  output wire [21:0] dout
);

  // Keep this bit order equal to the bridge order in spice/tdc_logic.sp
  tdc_logic core (
    .rst_n   (din[16]),
    .clk     (din[15]),
    .stop_out(din[14]),
    .s_live  (din[13:10]),
    .s_stop  (din[9:6]),
    .fine    (din[5:0]),
    .overflow(dout[21]),
    .valid   (dout[20]),
    .ready   (dout[19]),
    .arm     (dout[18]),
    .code    (dout[17:0])
  );

endmodule
