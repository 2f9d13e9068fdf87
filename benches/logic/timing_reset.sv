`timescale 1ns / 1ps

// Reset test of the timing logic. CLK and RST_N are known from time 0, with RST_N low, and every
// output is looked at for X or Z 1 ns after every clock edge from the first rising edge on, through
// the first reset and four more, each followed by hold and some chopping.
module timing_reset;

  localparam realtime PERIOD = 476.19;
  localparam int WATCHED_CLK = 150;
  localparam int SHOWN       = 20;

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

  int unknowns = 0;
  int checks   = 0;
  bit started  = 1'b0;

  // RST_N starts low without a falling edge, so the reset takes effect on the first rising CLK.
  always @(posedge clk) started = 1'b1;

  always @(clk) begin
    #1.0;
    if (started) begin
      checks++;
      // Icarus 13 reads $isunknown of a concatenation as unknown, so the reduction XOR is used
      if ((^{ph1, ph2, bias_pulse, hold}) === 1'bx) begin
        unknowns++;
        if (unknowns <= SHOWN)
          $display("UNKNOWN at %0.3f ns: ph1 ph2 bias_pulse hold read %b%b%b%b", $realtime, ph1, ph2,
                   bias_pulse, hold);
      end
    end
  end

  // reset after some CLK, at an offset from the rising edge, for a time
  task automatic pulse_reset(input int after_clk, input realtime offset, input realtime low);
    repeat (after_clk) @(posedge clk);
    #(offset);
    rst_n = 1'b0;
    #(low);
    rst_n = 1'b1;
  endtask

  initial begin
    #(2.3 * PERIOD);
    rst_n = 1'b1;
    repeat (WATCHED_CLK) @(posedge clk);
    pulse_reset(0, 0.0, 3.4 * PERIOD);
    pulse_reset(50, 0.5 * PERIOD, 0.2 * PERIOD);
    pulse_reset(WATCHED_CLK, 0.37 * PERIOD, 2.0 * PERIOD);
    pulse_reset(WATCHED_CLK + 7, 0.81 * PERIOD, 40.0);
    repeat (WATCHED_CLK) @(posedge clk);
    if (checks < 4 * WATCHED_CLK) begin
      $display("only %0d checks made", checks);
      unknowns++;
    end
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
