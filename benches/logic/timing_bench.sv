`timescale 1ns / 1ps

// Self-checking bench of the timing logic. A reference of the sequence, counted from the edges seen
// since RST_N rose, is compared with the outputs a quarter CLK after every rising edge, and the
// phases, pulses and hold are also timed from their own edges in absolute time. Resets come at
// seeded random instants, some of them in hold, mid-cycle and on a clock edge.
module timing_bench;

  localparam realtime PERIOD    = 476.19;
  localparam realtime TOLERANCE = 0.002;
  localparam int HALF_CLK   = 10;
  localparam int CHOP_CLK   = 20;
  localparam int HOLD_CLK   = 100;
  localparam int SYNC_EDGES = 2;
  localparam int RESETS     = 10;
  localparam int SHOWN      = 20;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic ph1, ph2, bias_pulse, hold;

  timing dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .ph1       (ph1),
    .ph2       (ph2),
    .bias_pulse(bias_pulse),
    .hold      (hold)
  );

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int checks   = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN)
      $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // reference: rising edges seen with RST_N high
  int      edges = 0;
  realtime released_at = 0.0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      edges <= 0;
    else
      edges <= edges + 1;

  always @(posedge rst_n) released_at = $realtime;

  realtime last_edge = 0.0;
  always @(posedge clk) last_edge = $realtime;

  task automatic expected(output logic want_ph1, output logic want_ph2, output logic want_bias,
                          output logic want_hold);
    int counted;
    int place;
    counted = edges - SYNC_EDGES;
    if (!rst_n || counted < HOLD_CLK) begin
      {want_ph1, want_ph2, want_bias, want_hold} = 4'b1101;
    end else begin
      place     = (counted - HOLD_CLK) % CHOP_CLK;
      want_ph1  = place < HALF_CLK;
      want_ph2  = !want_ph1;
      want_bias = (place % HALF_CLK) == 0;
      want_hold = 1'b0;
    end
  endtask

  task automatic compare;
    logic want_ph1, want_ph2, want_bias, want_hold;
    expected(want_ph1, want_ph2, want_bias, want_hold);
    checks++;
    if ({ph1, ph2, bias_pulse, hold} !== {want_ph1, want_ph2, want_bias, want_hold})
      fail($sformatf("ph1 ph2 bias_pulse hold read %b%b%b%b, reference %b%b%b%b, %0d edges after release",
                     ph1, ph2, bias_pulse, hold, want_ph1, want_ph2, want_bias, want_hold, edges));
    if (!hold && ph1 && ph2)
      fail("ph1 and ph2 both high outside hold");
    if (!ph1 && !ph2)
      fail("ph1 and ph2 both low");
    if (hold && bias_pulse)
      fail("bias_pulse high in hold");
  endtask

  always @(posedge clk) begin
    #(PERIOD / 4);
    compare();
  end

  // Edge times, each run from a reset on its own. An edge caused by the reset itself is not a phase
  // edge, so every time is cleared when RST_N falls.
  realtime ph1_rise, ph1_fall, ph2_rise, ph2_fall, bias_rise, hold_fall;

  task automatic clear_times;
    ph1_rise  = -1.0;
    ph1_fall  = -1.0;
    ph2_rise  = -1.0;
    ph2_fall  = -1.0;
    bias_rise = -1.0;
    hold_fall = -1.0;
  endtask

  function automatic bit near(input realtime value, input realtime target);
    return value > target - TOLERANCE && value < target + TOLERANCE;
  endfunction

  always @(negedge rst_n) begin
    string place;
    place = hold ? "hold" : "chopping";
    $display("reset falls at %0.3f ns, %0.3f CLK after a rising edge, %0d edges after release, in %s",
             $realtime, ($realtime - last_edge) / PERIOD, edges, place);
    clear_times();
    #0.001;
    if ({ph1, ph2, bias_pulse, hold} !== 4'b1101)
      fail($sformatf("outputs %b%b%b%b just after RST_N fell, not the reset state 1101",
                     ph1, ph2, bias_pulse, hold));
  end

  initial clear_times();

  task automatic check_high(input string name, input realtime rise, input realtime fall);
    if (rise >= 0.0 && !near(fall - rise, HALF_CLK * PERIOD))
      fail($sformatf("%s high for %0.3f ns, not %0d CLK", name, fall - rise, HALF_CLK));
  endtask

  task automatic check_period(input string name, input realtime previous, input realtime now);
    if (previous >= 0.0 && !near(now - previous, CHOP_CLK * PERIOD))
      fail($sformatf("%s period %0.3f ns, not %0d CLK", name, now - previous, CHOP_CLK));
  endtask

  always @(posedge ph1) if (rst_n) begin
    check_period("ph1", ph1_rise, $realtime);
    ph1_rise = $realtime;
  end

  always @(negedge ph1) if (rst_n) begin
    check_high("ph1", ph1_rise, $realtime);
    ph1_fall = $realtime;
  end

  always @(posedge ph2) if (rst_n) begin
    check_period("ph2", ph2_rise, $realtime);
    ph2_rise = $realtime;
  end

  always @(negedge ph2) if (rst_n) begin
    check_high("ph2", ph2_rise, $realtime);
    ph2_fall = $realtime;
  end

  // Hold ends ten half periods after the synchroniser's two edges, so between 101 and 102 CLK after
  // RST_N rises, and on a phase edge: ph2 falls with it and ph1 stays high.
  always @(negedge hold) if (rst_n) begin
    hold_fall = $realtime;
    if (hold_fall - released_at <= (HOLD_CLK + SYNC_EDGES - 1) * PERIOD ||
        hold_fall - released_at > (HOLD_CLK + SYNC_EDGES) * PERIOD + TOLERANCE)
      fail($sformatf("hold ended %0.3f ns after RST_N rose", hold_fall - released_at));
    if (hold_fall - released_at < 40000.0)
      fail("hold shorter than 40 us");
    #0.001;
    if (!near(ph2_fall, hold_fall) || !ph1)
      fail("hold did not end on a phase edge");
  end

  always @(posedge hold) if (rst_n)
    fail("hold rose without a reset");

  always @(posedge bias_pulse) begin
    bias_rise = $realtime;
    #0.001;
    if (!(near(ph1_rise, bias_rise) || near(ph2_rise, bias_rise) || near(hold_fall, bias_rise)))
      fail("bias_pulse rose without a phase edge");
  end

  always @(negedge bias_pulse) if (rst_n)
    if (!near($realtime - bias_rise, PERIOD))
      fail($sformatf("bias_pulse high for %0.3f ns, not one CLK", $realtime - bias_rise));

  // Every phase edge outside hold brings a bias pulse.
  always @(ph1) if (rst_n) begin
    #0.001;
    if (rst_n && !hold && !bias_pulse)
      fail("phase edge without bias_pulse");
  end

  // Stimulus. Each reset falls at a seeded random offset from a rising edge, after a seeded number of
  // CLK that lands it in hold or in the chopping, and is released at a random phase clear of the
  // rising edges, where the synchroniser's first edge would be a race.
  integer seed = 1;

  function automatic realtime offset_ps(input int range_ps);
    return ($unsigned($random(seed)) % range_ps) / 1000.0;
  endfunction

  task automatic release_reset;
    @(posedge clk);
    #(1.0 + offset_ps(int'(PERIOD * 1000.0) - 2000));
    rst_n = 1'b1;
  endtask

  task automatic assert_reset(input int after_clk, input realtime offset);
    repeat (after_clk) @(posedge clk);
    #(offset);
    rst_n = 1'b0;
  endtask

  // the third falls in the last CLK of hold
  int waits [RESETS] = '{150, 40, HOLD_CLK + SYNC_EDGES - 1, 3, 125, 109, 60, 231, 102, 96};

  initial begin
    repeat (2) @(posedge clk);
    release_reset();
    for (int n = 0; n < RESETS; n++) begin
      case (n)
        0: assert_reset(waits[n], 0.0);
        1: assert_reset(waits[n], PERIOD / 2);
        2: assert_reset(waits[n], offset_ps(int'(PERIOD * 1000.0)));
        default: assert_reset(waits[n] + $unsigned($random(seed)) % CHOP_CLK,
                              offset_ps(int'(PERIOD * 1000.0)));
      endcase
      // every third reset is short, released within 100 ns after the next falling edge
      if (n % 3 == 2) begin
        @(negedge clk);
        #(offset_ps(100_000));
        rst_n = 1'b1;
      end else begin
        repeat (1 + $unsigned($random(seed)) % 4) @(posedge clk);
        release_reset();
      end
    end
    repeat (HOLD_CLK + SYNC_EDGES + 3 * CHOP_CLK) @(posedge clk);
    #(PERIOD / 2);
    if (checks < 1000)
      fail($sformatf("only %0d comparisons made", checks));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
