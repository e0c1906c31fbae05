// Self-checking testbench and reset test of the kinrx control decode.
`timescale 1ns / 1ps

module kinrx_ctrl_tb;

  localparam realtime STEP = 10ns;
  localparam realtime SAMPLE = 0.5ns;

  logic en;
  logic range;
  wire bias_en;
  wire bias_enb;
  wire att_on;

  int checks = 0;
  int failures = 0;
  int samples = 0;
  int unknowns = 0;

  kinrx_ctrl dut (
      .EN(en),
      .RANGE(range),
      .BIAS_EN(bias_en),
      .BIAS_ENB(bias_enb),
      .ATT_ON(att_on)
  );

  // DECIDED OUTPUTS
  // EN alone decides BIAS_EN and BIAS_ENB, and EN low decides ATT_ON whatever RANGE is.
  // An output is judged only where the inputs decide it.
  function automatic logic [2:0] decided();
    logic en_known = !$isunknown(en);
    logic att_known = (en === 1'b0) || (en_known && !$isunknown(range));
    return {en_known, en_known, att_known};
  endfunction

  // EXPECTED OUTPUTS
  // {BIAS_EN, BIAS_ENB, ATT_ON}. With EN low, RANGE does not matter.
  function automatic logic [2:0] expected();
    if (en === 1'b0) return 3'b010;
    if (range === 1'b0) return 3'b101;
    return 3'b100;
  endfunction

  // UNKNOWN OUTPUT MONITOR
  // Runs from power-up. An x or z output counts wherever the inputs decide it. In the RTL a
  // floating EN passes straight to BIAS_EN, so z is judged like x.
  initial begin
    #(SAMPLE / 5);
    forever begin
      logic [2:0] outputs;
      logic [2:0] known;
      outputs = {bias_en, bias_enb, att_on};
      known = decided();
      samples++;
      for (int i = 0; i < 3; i++) begin
        if (known[i] && $isunknown(outputs[i])) begin
          unknowns++;
          $display("UNKNOWN t=%0t EN=%b RANGE=%b outputs=%b", $time, en, range, outputs);
        end
      end
      #SAMPLE;
    end
  end

  task automatic check(string phase);
    logic [2:0] outputs = {bias_en, bias_enb, att_on};
    logic [2:0] known = decided();
    logic [2:0] want = expected();
    for (int i = 0; i < 3; i++) begin
      if (known[i]) begin
        checks++;
        if (outputs[i] !== want[i]) begin
          failures++;
          $display("FAIL t=%0t %s EN=%b RANGE=%b outputs=%b expected=%b", $time, phase, en, range,
                   outputs, want);
        end
      end
    end
  endtask

  task automatic apply(logic en_value, logic range_value, string phase);
    en = en_value;
    range = range_value;
    #(STEP / 2);
    check(phase);
    #(STEP / 2);
  endtask

  initial begin
    // RESET TEST
    // The SoC holds EN at its reset value (low) from power-up, while the RANGE register may still
    // be unknown or its line undriven. The receiver must then be off with every output known.
    apply(1'b0, 1'bx, "reset");
    apply(1'b0, 1'bz, "reset");

    // An unreset or undriven EN may give unknown outputs, and every output must be known again
    // as soon as EN is.
    apply(1'bx, 1'b0, "unknown enable");
    apply(1'b0, 1'b0, "unknown enable");
    apply(1'bz, 1'b1, "unknown enable");
    apply(1'b1, 1'bx, "unknown range");
    apply(1'b1, 1'b1, "unknown range");

    // EVERY STATE AND TRANSITION
    for (int from = 0; from < 4; from++) begin
      for (int to = 0; to < 4; to++) begin
        if (to != from) begin
          apply(from[1], from[0], "from");
          apply(to[1], to[0], "to");
        end
      end
    end

    $display("kinrx_ctrl_tb: checks %0d failures %0d samples %0d unknown_outputs %0d", checks,
             failures, samples, unknowns);
    $finish;
  end

endmodule
