// Self-checking testbench and reset test of the kinrx control decode.
`timescale 1ns / 1ps

module kinrx_ctrl_tb;

  localparam realtime STEP = 10ns;
  localparam realtime SAMPLE = 0.5ns;
  localparam int OUTPUTS = 4;

  logic en;
  logic range;
  logic rate;
  wire bias_en;
  wire bias_enb;
  wire att_on;
  wire cf_on;

  int checks = 0;
  int failures = 0;
  int samples = 0;
  int unknowns = 0;
  int att_changes = 0;
  int cf_changes = 0;

  kinrx_ctrl dut (
      .EN(en),
      .RANGE(range),
      .RATE(rate),
      .BIAS_EN(bias_en),
      .BIAS_ENB(bias_enb),
      .ATT_ON(att_on),
      .CF_ON(cf_on)
  );

  always @(att_on) att_changes++;
  always @(cf_on) cf_changes++;

  // DECIDED OUTPUTS
  // EN alone decides BIAS_EN and BIAS_ENB, and EN low decides ATT_ON and CF_ON whatever RANGE and
  // RATE are. An output is judged only where the inputs decide it.
  function automatic logic [OUTPUTS-1:0] decided();
    logic en_known = !$isunknown(en);
    logic att_known = (en === 1'b0) || (en_known && !$isunknown(range));
    logic cf_known = (en === 1'b0) || (en_known && !$isunknown(rate));
    return {en_known, en_known, att_known, cf_known};
  endfunction

  // EXPECTED OUTPUTS
  // {BIAS_EN, BIAS_ENB, ATT_ON, CF_ON}
  function automatic logic [OUTPUTS-1:0] expected();
    if (en === 1'b0) return 4'b0100;
    return {2'b10, range !== 1'b1, rate !== 1'b1};
  endfunction

  function automatic logic [OUTPUTS-1:0] outputs();
    return {bias_en, bias_enb, att_on, cf_on};
  endfunction

  // UNKNOWN OUTPUT MONITOR
  // Runs from power-up. An x or z output counts wherever the inputs decide it. In the RTL a
  // floating EN passes straight to BIAS_EN, so z is judged like x.
  initial begin
    #(SAMPLE / 5);
    forever begin
      logic [OUTPUTS-1:0] values;
      logic [OUTPUTS-1:0] known;
      values = outputs();
      known = decided();
      samples++;
      for (int i = 0; i < OUTPUTS; i++) begin
        if (known[i] && $isunknown(values[i])) begin
          unknowns++;
          $display("UNKNOWN t=%0t EN=%b RANGE=%b RATE=%b outputs=%b", $time, en, range, rate, values);
        end
      end
      #SAMPLE;
    end
  end

  task automatic check(string phase);
    logic [OUTPUTS-1:0] values = outputs();
    logic [OUTPUTS-1:0] known = decided();
    logic [OUTPUTS-1:0] want = expected();
    for (int i = 0; i < OUTPUTS; i++) begin
      if (known[i]) begin
        checks++;
        if (values[i] !== want[i]) begin
          failures++;
          $display("FAIL t=%0t %s EN=%b RANGE=%b RATE=%b outputs=%b expected=%b", $time, phase, en,
                   range, rate, values, want);
        end
      end
    end
  endtask

  // A change of RATE alone must leave ATT_ON without a single event, glitches included, and a
  // change of RANGE alone must do the same for CF_ON.
  task automatic check_apart(string phase, logic range_moved, logic rate_moved, int att_before,
                             int cf_before);
    if (rate_moved && !range_moved) begin
      checks++;
      if (att_changes != att_before) begin
        failures++;
        $display("FAIL t=%0t %s RATE=%b moved ATT_ON", $time, phase, rate);
      end
    end
    if (range_moved && !rate_moved) begin
      checks++;
      if (cf_changes != cf_before) begin
        failures++;
        $display("FAIL t=%0t %s RANGE=%b moved CF_ON", $time, phase, range);
      end
    end
  endtask

  task automatic apply(logic en_value, logic range_value, logic rate_value, string phase);
    logic en_moved = en_value !== en;
    logic range_moved = range_value !== range;
    logic rate_moved = rate_value !== rate;
    int att_before = att_changes;
    int cf_before = cf_changes;
    en = en_value;
    range = range_value;
    rate = rate_value;
    #(STEP / 2);
    check(phase);
    #(STEP / 2);
    if (!en_moved) check_apart(phase, range_moved, rate_moved, att_before, cf_before);
  endtask

  task automatic apply_state(logic [2:0] state, string phase);
    apply(state[2], state[1], state[0], phase);
  endtask

  initial begin
    logic [2:0] state;

    // RESET TEST
    // The SoC holds EN at its reset value (low) from power-up, while the RANGE and RATE registers
    // may still be unknown or their lines undriven. The receiver must then be off with every
    // output known.
    apply(1'b0, 1'bx, 1'bx, "reset");
    apply(1'b0, 1'bz, 1'bz, "reset");
    apply(1'b0, 1'bx, 1'bz, "reset");

    // An unreset or undriven EN may give unknown outputs, and every output must be known again
    // as soon as EN is.
    apply(1'bx, 1'b0, 1'b0, "unknown enable");
    apply(1'b0, 1'b0, 1'b0, "unknown enable");
    apply(1'bz, 1'b1, 1'b1, "unknown enable");
    apply(1'b1, 1'bx, 1'b0, "unknown range");
    apply(1'b1, 1'b1, 1'b0, "unknown range");
    apply(1'b1, 1'b0, 1'bx, "unknown rate");
    apply(1'b1, 1'b0, 1'b1, "unknown rate");
    apply(1'b1, 1'bz, 1'bz, "undriven range and rate");
    apply(1'b1, 1'b1, 1'b1, "undriven range and rate");

    // EVERY STATE AND TRANSITION
    // State bits are {EN, RANGE, RATE}. Every pair of states, so every input combination and every
    // change of one, two or all three inputs at once.
    for (int from = 0; from < 8; from++) begin
      for (int to = 0; to < 8; to++) begin
        if (to != from) begin
          apply_state(from[2:0], "from");
          apply_state(to[2:0], "to");
        end
      end
    end

    // BOTH ORDERS OF TWO CHANGES
    // From every state, each pair of inputs changes one after the other, in both orders.
    for (int start = 0; start < 8; start++) begin
      for (int first = 0; first < 3; first++) begin
        for (int second = 0; second < 3; second++) begin
          if (second != first) begin
            state = start[2:0];
            apply_state(state, "order start");
            state[first] = ~state[first];
            apply_state(state, "first change");
            state[second] = ~state[second];
            apply_state(state, "second change");
          end
        end
      end
    end

    $display("kinrx_ctrl_tb: checks %0d failures %0d samples %0d unknown_outputs %0d", checks,
             failures, samples, unknowns);
    $finish;
  end

endmodule
