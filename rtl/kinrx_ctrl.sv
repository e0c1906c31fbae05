// Control decode of the kinrx receive front end.
module kinrx_ctrl (
    input  logic EN,
    input  logic RANGE,     // high selects the high gain range
    input  logic RATE,      // high selects the 2 Mbps channel
    output logic BIAS_EN,
    output logic BIAS_ENB,
    output logic ATT_ON,    // shunts the tank in the low range
    output logic CF_ON      // keeps the switched part of Cf in for 1 Mbps
);

  assign BIAS_EN  = EN;
  assign BIAS_ENB = ~EN;
  assign ATT_ON   = EN & ~RANGE;
  assign CF_ON    = EN & ~RATE;

endmodule
