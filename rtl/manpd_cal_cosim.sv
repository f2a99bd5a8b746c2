// Vector wrapper of manpd_cal for the d_cosim model in ngspice.
module manpd_cal_cosim (
  input  logic [3:0]  din,   // clk rst_n cmp range
  output logic [10:0] dout   // code[5:0] cal follow short strobe done
);

  manpd_cal logic_core (
    .clk    (din[3]),
    .rst_n  (din[2]),
    .cmp    (din[1]),
    .range  (din[0]),
    .code   (dout[10:5]),
    .cal    (dout[4]),
    .follow (dout[3]),
    .short  (dout[2]),
    .strobe (dout[1]),
    .done   (dout[0])
  );

endmodule
