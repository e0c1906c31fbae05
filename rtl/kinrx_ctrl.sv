// Control decode of the kinrx receive front end.
module kinrx_ctrl (
    input  logic EN,
    input  logic RANGE,     // high selects the high gain range
    output logic BIAS_EN,
    output logic BIAS_ENB,
    output logic ATT_ON     // shunts the tank in the low range
);

  assign BIAS_EN  = EN;
  assign BIAS_ENB = ~EN;
  assign ATT_ON   = EN & ~RANGE;

endmodule
