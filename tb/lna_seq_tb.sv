`timescale 1ns / 1ps
module lna_seq_tb;

  localparam real CLK_PERIOD_NS = 100.0;
  localparam real F_TONE_HZ     = 2.44e9;
  localparam real TONE_STEP_NS  = 0.025;
  localparam real PIN_DBM       = -30.0;
  localparam real A_PIN_V       = $sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (PIN_DBM / 10.0));
  localparam real PI            = 3.14159265358979;

  // dwells of the datasheet, with the 5 pF pad
  localparam real DWELL_BIAS_NS   = 1200.0;
  localparam real DWELL_ZERO_NS   = 1200.0;
  localparam real DWELL_SIGNAL_NS = 400.0;
  localparam real TANK_WINDOW_NS  = 100.0;

  // Reading tolerances. The tester's 10 MOhm takes 0.8 mV off vbmon through the gate and 40 uV off the
  // detector's offset, so BIAS keeps the chain bench's bound and ZERO is held closer.
  localparam real BIAS_TOL_V   = 5e-3;
  localparam real ZERO_TOL_V   = 0.5e-3;
  localparam real ZEROED_TOL   = 0.05;
  localparam real IDLE_MAX_V   = 50e-3;
  localparam real BYPASS_STEP_MIN_DB = 12.0;

  localparam logic [1:0] IDLE = 2'b00, BIAS = 2'b01, ZERO = 2'b10, SIGNAL = 2'b11;

  logic       clk, rst_n, test_en, en, bypass, step;
  logic       det_en, sel_bias, sel_det;
  logic [1:0] state;
  real        rfin, rfout, tank, dcout;

  lna_seq sequencer (.clk, .rst_n, .test_en, .en, .step, .det_en, .sel_bias, .sel_det, .state);

  lna_model model (.rfin, .en, .bypass, .det_en, .sel_bias, .sel_det, .rfout, .tank, .dcout);

  int  failures = 0;
  bit  clock_on = 0;
  bit  tone_on = 0;
  bit  tank_sum_on = 0;
  bit  no_det_before_step = 0;
  real tank_cos, tank_sin;
  int  tank_samples;
  real mux_closed_at;
  int  clocks_both_open;
  int  last_select;  // 1 vbmon, 2 vdet

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  function automatic string state_name(input logic [1:0] value);
    case (value)
      IDLE:    return "IDLE";
      BIAS:    return "BIAS";
      ZERO:    return "ZERO";
      SIGNAL:  return "SIGNAL";
      default: return $sformatf("%b", value);
    endcase
  endfunction

  // clock, held at its level while clock_on is low
  always #(CLK_PERIOD_NS / 2.0) if (clock_on) clk = ~clk;

  task automatic stop_clock_low();
    @(negedge clk) clock_on = 0;
  endtask

  // tone from 50 ohm (rfin is half its EMF), and its fundamental at the tank
  always #(TONE_STEP_NS) begin
    rfin = tone_on ? A_PIN_V * $sin(2.0 * PI * F_TONE_HZ * $realtime * 1e-9) : 0.0;
    if (tank_sum_on) begin
      tank_cos += tank * $cos(2.0 * PI * F_TONE_HZ * $realtime * 1e-9);
      tank_sin += tank * $sin(2.0 * PI * F_TONE_HZ * $realtime * 1e-9);
      tank_samples++;
    end
  end

  // select monitors
  always @(sel_bias, sel_det)
    if (sel_bias === 1'b1 && sel_det === 1'b1)
      check(0, "sel_bias and sel_det high together");

  always @(posedge sel_bias) begin
    mux_closed_at = $realtime;
    check(state === BIAS, $sformatf("sel_bias closed in %s", state_name(state)));
    check(!(last_select == 2 && clocks_both_open < 1), "vdet to vbmon with no dead clock");
    last_select = 1;
  end

  always @(posedge sel_det) begin
    mux_closed_at = $realtime;
    check(state === ZERO, $sformatf("sel_det closed in %s", state_name(state)));
    check(!(last_select == 1 && clocks_both_open < 1), "vbmon to vdet with no dead clock");
    check(!no_det_before_step, "sel_det closed before the first step of a test");
    last_select = 2;
  end

  always @(posedge clk)
    if (sel_bias === 1'b1 || sel_det === 1'b1) clocks_both_open = 0;
    else clocks_both_open++;

  always @(posedge step) no_det_before_step = 0;

  // power-down monitors: every output low and the state in IDLE as en falls, and no output rising while
  // en is low
  always @(negedge en) begin
    #0.001;
    if (en === 1'b0) check_outputs(IDLE, 0, 0, "en falling");
  end

  always @(posedge det_en, posedge sel_bias, posedge sel_det)
    check(en === 1'b1, $sformatf("det_en %b, sel_bias %b, sel_det %b rising with en %b", det_en, sel_bias,
                                 sel_det, en));

  // tester actions
  task automatic strobe_step();
    @(negedge clk) step = 1;
    repeat (4) @(negedge clk);
    step = 0;
  endtask

  task automatic wait_state(input logic [1:0] wanted, input int clocks);
    for (int i = 0; i < clocks && state !== wanted; i++) @(negedge clk);
    check(state === wanted, $sformatf("%s not reached in %0d clocks, state %s", state_name(wanted),
                                      clocks, state_name(state)));
  endtask

  task automatic wait_closed(input bit vdet, input int clocks, input string where);
    for (int i = 0; i < clocks && (vdet ? sel_det : sel_bias) !== 1'b1; i++) @(negedge clk);
    check((vdet ? sel_det : sel_bias) === 1'b1,
          $sformatf("%s: %s not closed in %0d clocks", where, vdet ? "sel_det" : "sel_bias", clocks));
  endtask

  task automatic wait_until(input real time_ns);
    if (time_ns > $realtime) #(time_ns - $realtime);
  endtask

  task automatic check_outputs(input logic [1:0] wanted, input bit wanted_bias, input bit wanted_det,
                               input string where);
    check(state === wanted, $sformatf("%s: state %s", where, state_name(state)));
    check(det_en === (wanted != IDLE), $sformatf("%s: det_en %b", where, det_en));
    check(sel_bias === wanted_bias, $sformatf("%s: sel_bias %b", where, sel_bias));
    check(sel_det === wanted_det, $sformatf("%s: sel_det %b", where, sel_det));
  endtask

  task automatic enter_bias(input string where);
    @(negedge clk) test_en = 1;
    wait_state(BIAS, 4);
    wait_closed(0, 2, where);
  endtask

  task automatic read_bias(input string where);
    wait_until(mux_closed_at + DWELL_BIAS_NS);
    check_outputs(BIAS, 1, 0, where);
    $display("%s reading %0.5f V, vbmon %0.5f V", where, dcout, model.VBMON_V);
    check($abs(dcout - model.VBMON_V) <= BIAS_TOL_V,
          $sformatf("%s: dcout %0.5f V against vbmon %0.5f V", where, dcout, model.VBMON_V));
  endtask

  // test_en falls with the clock stopped: IDLE at once, every output low
  task automatic exit_stopped(input string where);
    stop_clock_low();
    #(CLK_PERIOD_NS);
    test_en = 0;
    #0.001;
    check_outputs(IDLE, 0, 0, {where, ", test_en low with the clock stopped"});
  endtask

  // en falls with the clock stopped and test_en high: IDLE at once, every output low
  task automatic power_down_stopped(input string where);
    stop_clock_low();
    #(CLK_PERIOD_NS);
    en = 0;
    #0.001;
    check_outputs(IDLE, 0, 0, {where, ", en low with the clock stopped"});
    #(3 * CLK_PERIOD_NS);
    check_outputs(IDLE, 0, 0, {where, ", en held low, clock stopped"});
    check(rfout == 0.0 && tank == 0.0, $sformatf("%s, en held low: rfout %0.3g V, tank %0.3g V", where, rfout,
                                                 tank));
  endtask

  // en rises with test_en high: IDLE through the synchronisers, then BIAS, and no sel_det before a step
  task automatic wake(input string where);
    en = 1;
    no_det_before_step = 1;
    #0.001 check_outputs(IDLE, 0, 0, {where, ", en high before a clock"});
    if (!clock_on) begin
      #(2 * CLK_PERIOD_NS);
      check_outputs(IDLE, 0, 0, {where, ", en high, clock still stopped"});
      clock_on = 1;
    end
    for (int i = 0; i < 4 && state !== BIAS; i++) begin
      @(negedge clk);
      check(state === IDLE || state === BIAS, $sformatf("%s: state %s before BIAS", where,
                                                 state_name(state)));
    end
    check(state === BIAS, $sformatf("%s: state %s, not BIAS", where, state_name(state)));
    wait_closed(0, 2, where);
  endtask

  // ZERO then SIGNAL from BIAS: the zeroed reading against the detector's law at the tank's amplitude
  task automatic read_zero_and_signal(input string where, output real a_tank);
    real v_zero, v_signal, zeroed_v, law_v;
    strobe_step();
    wait_state(ZERO, 8);
    wait_closed(1, 2, {where, "ZERO"});
    wait_until(mux_closed_at + DWELL_ZERO_NS);
    check_outputs(ZERO, 0, 1, {where, "ZERO"});
    v_zero = dcout;
    $display("%sZERO reading %0.5f V, detector offset %0.5f V", where, v_zero, model.DET_OFFSET_V);
    check($abs(v_zero - model.DET_OFFSET_V) <= ZERO_TOL_V,
          $sformatf("%sZERO: dcout %0.5f V against the offset %0.5f V", where, v_zero, model.DET_OFFSET_V));

    strobe_step();
    wait_state(SIGNAL, 8);
    tone_on = 1;
    mux_closed_at = $realtime;
    tank_cos = 0.0;
    tank_sin = 0.0;
    tank_samples = 0;
    wait_until(mux_closed_at + DWELL_SIGNAL_NS - TANK_WINDOW_NS);
    tank_sum_on = 1;
    #(TANK_WINDOW_NS);
    tank_sum_on = 0;
    check_outputs(SIGNAL, 0, 1, {where, "SIGNAL"});
    v_signal = dcout;
    tone_on = 0;
    a_tank = 2.0 * $sqrt(tank_cos ** 2 + tank_sin ** 2) / tank_samples;
    zeroed_v = v_signal - v_zero;
    law_v = model.DET_K_PER_V2 * a_tank ** 2;
    $display("%sSIGNAL reading %0.5f V, zeroed %0.3f mV, k*A_tank^2 %0.3f mV at A_tank %0.2f mV", where,
             v_signal, 1e3 * zeroed_v, 1e3 * law_v, 1e3 * a_tank);
    check(law_v != 0.0 && zeroed_v * law_v > 0.0,
          $sformatf("%szeroed reading %0.3f mV of the wrong sign", where, 1e3 * zeroed_v));
    check(law_v != 0.0 && $abs(zeroed_v / law_v - 1.0) <= ZEROED_TOL,
          $sformatf("%szeroed reading %0.3f mV against k*A_tank^2 %0.3f mV", where, 1e3 * zeroed_v,
                    1e3 * law_v));
  endtask

  real v_bias, a_tank, a_tank_high_gain;
  integer toggle_seed = 7;

  initial begin
    clk = 0;
    tank_cos = 0.0;
    tank_sin = 0.0;
    tank_samples = 0;
    mux_closed_at = 0.0;
    clocks_both_open = 0;
    last_select = 0;

    // power-up with no clock
    #1;
    rst_n = 0;
    test_en = 0;
    en = 1;
    bypass = 0;
    step = 0;
    #1;
    check_outputs(IDLE, 0, 0, "power-up, rst_n low");
    #200 test_en = 1;
    #1 check_outputs(IDLE, 0, 0, "power-up, rst_n low, test_en high");
    #200 test_en = 0;
    #1 check_outputs(IDLE, 0, 0, "power-up, test_en back low");
    #200 rst_n = 1;
    #1 check_outputs(IDLE, 0, 0, "power-up, rst_n released");
    #200 clock_on = 1;
    repeat (4) @(negedge clk);
    check_outputs(IDLE, 0, 0, "mission mode");
    check($abs(dcout) <= IDLE_MAX_V, $sformatf("mission mode: dcout %0.4f V", dcout));

    // the tester's sequence
    enter_bias("first BIAS");
    read_bias("first BIAS");
    v_bias = dcout;

    read_zero_and_signal("", a_tank);
    a_tank_high_gain = a_tank;

    strobe_step();
    wait_state(BIAS, 8);
    wait_closed(0, 2, "BIAS after SIGNAL");
    read_bias("BIAS after SIGNAL");

    // test_en low from each state with the clock stopped
    exit_stopped("BIAS");
    #(2 * CLK_PERIOD_NS) clock_on = 1;
    repeat (4) @(negedge clk);
    check_outputs(IDLE, 0, 0, "IDLE after BIAS, clock back");

    enter_bias("second test");
    strobe_step();
    wait_state(ZERO, 8);
    wait_closed(1, 2, "second test");
    exit_stopped("ZERO");
    #(2 * CLK_PERIOD_NS) clock_on = 1;
    repeat (4) @(negedge clk);
    check_outputs(IDLE, 0, 0, "IDLE after ZERO, clock back");

    enter_bias("third test");
    strobe_step();
    wait_state(ZERO, 8);
    strobe_step();
    wait_state(SIGNAL, 8);
    repeat (2) @(negedge clk);
    exit_stopped("SIGNAL");

    // the next test begins with the clock still stopped and must start in BIAS
    #(5 * CLK_PERIOD_NS) test_en = 1;
    no_det_before_step = 1;
    #(5 * CLK_PERIOD_NS);
    check_outputs(IDLE, 0, 0, "test_en high, clock still stopped");
    clock_on = 1;
    for (int i = 0; i < 4 && state !== BIAS; i++) begin
      @(negedge clk);
      check(state === IDLE || state === BIAS, $sformatf("after a stopped-clock exit: state %s before BIAS",
                                                 state_name(state)));
    end
    check(state === BIAS, $sformatf("after a stopped-clock exit: state %s, not BIAS", state_name(state)));
    wait_closed(0, 2, "after a stopped-clock exit");
    read_bias("BIAS after a stopped-clock exit");
    strobe_step();
    wait_state(ZERO, 8);
    wait_closed(1, 2, "ZERO after a stopped-clock exit");
    repeat (2) @(negedge clk);
    check_outputs(ZERO, 0, 1, "ZERO after a stopped-clock exit");
    test_en = 0;
    #0.001 check_outputs(IDLE, 0, 0, "test_en low with the clock running");
    repeat (2) @(negedge clk);

    // power-down in mission mode: nothing moves, and en alone does not start a test
    en = 0;
    repeat (3) @(negedge clk);
    check_outputs(IDLE, 0, 0, "en low in mission mode");
    en = 1;
    repeat (4) @(negedge clk);
    check_outputs(IDLE, 0, 0, "en high in mission mode");

    // power-down from each test state with the clock stopped, and the wake into BIAS
    enter_bias("power-down test");
    power_down_stopped("BIAS");
    clock_on = 1;
    repeat (4) @(negedge clk);
    check_outputs(IDLE, 0, 0, "BIAS, en held low with the clock running");
    wake("wake after BIAS");

    strobe_step();
    wait_state(ZERO, 8);
    wait_closed(1, 2, "ZERO before power-down");
    power_down_stopped("ZERO");
    clock_on = 1;
    repeat (4) @(negedge clk);
    check_outputs(IDLE, 0, 0, "ZERO, en held low with the clock running");
    wake("wake after ZERO");
    read_bias("BIAS after power-down");

    strobe_step();
    wait_state(ZERO, 8);
    strobe_step();
    wait_state(SIGNAL, 8);
    repeat (2) @(negedge clk);
    power_down_stopped("SIGNAL");
    wake("wake after SIGNAL, clock stopped");

    // en toggled with test_en high and the clock running: pulses of 3 to 400 ns at any phase of the
    // clock, in every state, from a fixed seed
    for (int pulse = 0; pulse < 24; pulse++) begin
      case (pulse % 3)
        1: begin
          strobe_step();
          wait_state(ZERO, 8);
        end
        2: begin
          strobe_step();
          wait_state(ZERO, 8);
          strobe_step();
          wait_state(SIGNAL, 8);
        end
        default: ;
      endcase
      #(($random(toggle_seed) & 32'h7fffffff) % 100);
      en = 0;
      #(3 + ($random(toggle_seed) & 32'h7fffffff) % 398);
      wake($sformatf("en pulse %0d", pulse));
    end

    // en and test_en falling and rising together
    strobe_step();
    wait_state(ZERO, 8);
    wait_closed(1, 2, "ZERO before en and test_en fall together");
    en = 0;
    test_en = 0;
    #0.001 check_outputs(IDLE, 0, 0, "en and test_en low together");
    repeat (3) @(negedge clk);
    en = 1;
    test_en = 1;
    no_det_before_step = 1;
    wait_state(BIAS, 4);
    wait_closed(0, 2, "en and test_en high together");
    strobe_step();
    wait_state(ZERO, 8);
    wait_closed(1, 2, "ZERO after en and test_en rose together");
    test_en = 0;
    repeat (2) @(negedge clk);

    // one test with the bypass path in place: the same readings, and a tank at least 12 dB lower
    bypass = 1;
    repeat (2) @(negedge clk);
    enter_bias("bypass test");
    read_bias("BIAS in bypass");
    read_zero_and_signal("bypass, ", a_tank);
    check(a_tank <= a_tank_high_gain * 10.0 ** (-BYPASS_STEP_MIN_DB / 20.0),
          $sformatf("bypass: tank %0.2f mV against %0.2f mV in high gain", 1e3 * a_tank, 1e3 * a_tank_high_gain));
    strobe_step();
    wait_state(BIAS, 8);
    test_en = 0;
    bypass = 0;
    repeat (2) @(negedge clk);

    $display("failures = %0d", failures);
    $finish;
  end

  // a hung test ends as a failure
  initial begin
    #200000;
    check(0, "time limit reached");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
