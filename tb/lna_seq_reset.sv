`timescale 1ns / 1ps
module lna_seq_reset;

  localparam real CLK_PERIOD_NS = 100.0;

  logic       clk, step;
  logic       rst_n_a, test_en_a, en_a, rst_n_b, test_en_b, en_b, rst_n_c, test_en_c, en_c;
  logic       det_en_a, sel_bias_a, sel_det_a, det_en_b, sel_bias_b, sel_det_b;
  logic       det_en_c, sel_bias_c, sel_det_c;
  logic [1:0] state_a, state_b, state_c;

  // a: cleared by rst_n; b: rst_n high from power-up, cleared by test_en alone; c: rst_n and test_en
  // high from power-up, cleared by en alone
  lna_seq dut_a (.clk, .rst_n(rst_n_a), .test_en(test_en_a), .en(en_a), .step, .det_en(det_en_a),
                 .sel_bias(sel_bias_a), .sel_det(sel_det_a), .state(state_a));
  lna_seq dut_b (.clk, .rst_n(rst_n_b), .test_en(test_en_b), .en(en_b), .step, .det_en(det_en_b),
                 .sel_bias(sel_bias_b), .sel_det(sel_det_b), .state(state_b));
  lna_seq dut_c (.clk, .rst_n(rst_n_c), .test_en(test_en_c), .en(en_c), .step, .det_en(det_en_c),
                 .sel_bias(sel_bias_c), .sel_det(sel_det_c), .state(state_c));

  wire [4:0] outputs_a = {det_en_a, sel_bias_a, sel_det_a, state_a};
  wire [4:0] outputs_b = {det_en_b, sel_bias_b, sel_det_b, state_b};
  wire [4:0] outputs_c = {det_en_c, sel_bias_c, sel_det_c, state_c};

  int unknowns = 0;
  int checks = 0;
  bit after_reset = 0;
  bit clock_on = 0;

  task automatic check_known(input string where);
    checks++;
    foreach (outputs_a[i])
      if ($isunknown(outputs_a[i])) begin
        unknowns++;
        $display("UNKNOWN at %0.1f ns, %s: dut_a outputs %b", $realtime, where, outputs_a);
      end
    foreach (outputs_b[i])
      if ($isunknown(outputs_b[i])) begin
        unknowns++;
        $display("UNKNOWN at %0.1f ns, %s: dut_b outputs %b", $realtime, where, outputs_b);
      end
    foreach (outputs_c[i])
      if ($isunknown(outputs_c[i])) begin
        unknowns++;
        $display("UNKNOWN at %0.1f ns, %s: dut_c outputs %b", $realtime, where, outputs_c);
      end
  endtask

  task automatic set_en(input logic value);
    en_a = value;
    en_b = value;
    en_c = value;
  endtask

  // any output that goes unknown between the sampled points
  always @(outputs_a, outputs_b, outputs_c) if (after_reset) #0.001 check_known("output change");

  always #(CLK_PERIOD_NS / 2.0) if (clock_on) clk = ~clk;
  always @(negedge clk) if (after_reset) check_known("clock");

  task automatic strobe_step();
    @(negedge clk) step = 1;
    repeat (4) @(negedge clk);
    step = 0;
    repeat (4) @(negedge clk);
  endtask

  initial begin
    // every input unknown until the first nanosecond of power-up
    #1;
    clk = 0;
    step = 0;
    rst_n_a = 0;
    test_en_a = 0;
    rst_n_b = 1;
    test_en_b = 0;
    rst_n_c = 1;
    test_en_c = 1;
    en_a = 1;
    en_b = 1;
    en_c = 0;
    #1;
    after_reset = 1;
    check_known("power-up, clock held");

    #200 en_c = 1;
    #1 check_known("en high, clock held");
    #200 en_c = 0;
    #1 check_known("en low, clock held");
    #200;
    test_en_a = 1;
    test_en_b = 1;
    #1 check_known("test_en high, clock held");
    #200;
    test_en_a = 0;
    test_en_b = 0;
    #1 check_known("test_en low, clock held");
    #200 rst_n_a = 1;
    #1 check_known("rst_n released, clock held");

    #100 clock_on = 1;
    repeat (4) @(negedge clk);
    check_known("en low, clock running");
    en_c = 1;
    test_en_a = 1;
    test_en_b = 1;
    repeat (6) @(negedge clk);
    repeat (4) strobe_step();

    // en low with the clock running and with it stopped, each followed by a test
    set_en(0);
    #1 check_known("en low, clock running");
    repeat (3) @(negedge clk);
    set_en(1);
    repeat (6) @(negedge clk);
    strobe_step();
    @(negedge clk) clock_on = 0;
    #(CLK_PERIOD_NS) set_en(0);
    #1 check_known("en low, clock stopped");
    #(CLK_PERIOD_NS) set_en(1);
    #1 check_known("en high, clock stopped");
    clock_on = 1;
    repeat (6) @(negedge clk);
    strobe_step();

    // en pulses shorter than a clock, one across a rising edge
    #20 set_en(0);
    #5 set_en(1);
    @(posedge clk) #0 set_en(0);
    #3 set_en(1);
    repeat (6) @(negedge clk);
    strobe_step();

    // test_en low with the clock stopped, then a new test
    @(negedge clk) clock_on = 0;
    #(CLK_PERIOD_NS) test_en_a = 0;
    test_en_b = 0;
    #1 check_known("test_en low, clock stopped");
    #(CLK_PERIOD_NS) test_en_a = 1;
    test_en_b = 1;
    #1 check_known("test_en high, clock stopped");
    clock_on = 1;
    repeat (6) @(negedge clk);
    strobe_step();

    // rst_n low in the middle of a test
    rst_n_a = 0;
    #1 check_known("rst_n low in a test");
    repeat (2) @(negedge clk);
    rst_n_a = 1;
    repeat (6) @(negedge clk);

    $display("reset test: %0d checks of 3 x 5 outputs", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
