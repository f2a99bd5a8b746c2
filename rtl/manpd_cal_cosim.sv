// Vector wrapper of manpd_cal for the d_cosim model in ngspice.
module manpd_cal_cosim (
  input  logic [2:0]  din,   // clk rst_n cmp
  output logic [10:0] dout   // code[5:0] cal follow short strobe done
);

  manpd_cal logic_core (
    .clk    (din[2]),
    .rst_n  (din[1]),
    .cmp    (din[0]),
    .code   (dout[10:5]),
    .cal    (dout[4]),
    .follow (dout[3]),
    .short  (dout[2]),
    .strobe (dout[1]),
    .done   (dout[0])
  );

endmodule
