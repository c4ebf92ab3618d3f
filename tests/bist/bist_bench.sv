`timescale 1ns / 1ps

module bist_bench;

  localparam int CYCLES = 4000;

  logic clk = 1'b0;
  logic fast_clk = 1'b0;
  logic rst_n = 1'b1;

  always #10 clk = !clk;                 // 20 ns tester clock
  always #4 fast_clk = !fast_clk;        // 8 ns, shorter than the slow model's ACK

  initial begin
    #5  rst_n = 1'b0;
    #40 rst_n = 1'b1;
  end

  // CASES
  bist_case #(.ACK_POWERUP(1'b0)) typical_ack0 (.clk, .rst_n);
  bist_case #(.ACK_POWERUP(1'b1)) typical_ack1 (.clk, .rst_n);
  bist_case #(.ACK_POWERUP(1'b1), .START_CYCLES(20)) typical_ack1_late (.clk, .rst_n);
  bist_case #(.ACK_POWERUP(1'b0), .SLOW(1'b1), .TOGGLE_NS(30))
      slow_toggle_in_reset_clock8 (.clk(fast_clk), .rst_n);
  bist_case #(.ACK_POWERUP(1'b1), .SLOW(1'b1), .TOGGLE_NS(60), .START_CYCLES(3))
      slow_toggle_before_start_clock8 (.clk(fast_clk), .rst_n);
  bist_case #(.ACK_POWERUP(1'b0), .SLOW(1'b1)) slow_ack0 (.clk, .rst_n);
  bist_case #(.ACK_POWERUP(1'b1), .SLOW(1'b1)) slow_ack1 (.clk, .rst_n);
  bist_case #(.ACK_POWERUP(1'b0), .SLOW(1'b1)) slow_ack0_clock8 (.clk(fast_clk), .rst_n);
  bist_case #(.ACK_POWERUP(1'b1), .SLOW(1'b1)) slow_ack1_clock8 (.clk(fast_clk), .rst_n);
  bist_case #(.STUCK_ROW(5), .STUCK_BIT(3), .STUCK_VALUE(1'b0)) stuck0_word5_bit3 (.clk, .rst_n);
  bist_case #(.ACK_POWERUP(1'b1), .STUCK_ROW(10), .STUCK_BIT(12), .STUCK_VALUE(1'b1))
      stuck1_word10_bit12 (.clk, .rst_n);
  bist_case #(.ACK_POWERUP(1'b1), .ACK_STUCK(1'b1)) missing_ack (.clk, .rst_n);

  // JUDGEMENT
  int   failures = 0;
  logic passed;

  initial begin
    repeat (CYCLES) @(posedge clk);
    $display("access %.3f ns typical, %.3f ns slow",
             typical_ack0.timing.memory.ACCESS_NS, slow_ack0.timing.memory.ACCESS_NS);
    $display("ACK after the toggle %b and %b", slow_toggle_in_reset_clock8.ack_before_start,
             slow_toggle_before_start_clock8.ack_before_start);

    typical_ack0.judge(passed);        failures += !passed;
    typical_ack1.judge(passed);        failures += !passed;
    typical_ack1_late.judge(passed);   failures += !passed;
    slow_ack0.judge(passed);           failures += !passed;
    slow_ack1.judge(passed);           failures += !passed;
    slow_ack0_clock8.judge(passed);    failures += !passed;
    slow_ack1_clock8.judge(passed);    failures += !passed;
    slow_toggle_in_reset_clock8.judge(passed);     failures += !passed;
    slow_toggle_before_start_clock8.judge(passed); failures += !passed;
    stuck0_word5_bit3.judge(passed);   failures += !passed;
    stuck1_word10_bit12.judge(passed); failures += !passed;
    missing_ack.judge(passed);         failures += !passed;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
