`timescale 1ns / 1ps

module bist_reset;

  localparam int OUTPUT_BITS = 28;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic bist_en = 1'b0;

  always #10 clk = !clk;

  // KNOWN INPUTS
  logic        known_ack = 1'b1;
  logic [15:0] known_q = 16'h0000;
  logic [3:0]  known_a;
  logic [15:0] known_d;
  logic        known_re, known_we, known_done, known_fail;
  logic [3:0]  known_fail_address;

  hohvik_bist known (
      .clk, .rst_n, .bist_en, .ack(known_ack), .q(known_q),
      .a(known_a), .d(known_d), .re(known_re), .we(known_we), .done(known_done),
      .fail(known_fail), .fail_address(known_fail_address)
  );

  // ACK AND Q NEVER DRIVEN
  logic        floating_ack;
  logic [15:0] floating_q;
  logic [3:0]  floating_a;
  logic [15:0] floating_d;
  logic        floating_re, floating_we, floating_done, floating_fail;
  logic [3:0]  floating_fail_address;

  hohvik_bist floating (
      .clk, .rst_n, .bist_en, .ack(floating_ack), .q(floating_q),
      .a(floating_a), .d(floating_d), .re(floating_re), .we(floating_we), .done(floating_done),
      .fail(floating_fail), .fail_address(floating_fail_address)
  );

  // CHECKS
  // A bit counts once however often it is unknown.
  logic [OUTPUT_BITS - 1:0] known_bad = '0;
  logic [OUTPUT_BITS - 1:0] floating_bad = '0;

  task check;
    logic [OUTPUT_BITS - 1:0] outputs;
    outputs = {known_a, known_d, known_re, known_we, known_done, known_fail, known_fail_address};
    for (int i = 0; i < OUTPUT_BITS; i++) if ($isunknown(outputs[i])) known_bad[i] = 1'b1;
    outputs = {floating_a, floating_d, floating_re, floating_we, floating_done, floating_fail,
               floating_fail_address};
    for (int i = 0; i < OUTPUT_BITS; i++) if ($isunknown(outputs[i])) floating_bad[i] = 1'b1;
  endtask

  int known_count;
  int floating_count;

  initial begin
    #25 rst_n = 1'b0;                    // between clock edges, flops still unknown
    #1 check;
    repeat (3) @(posedge clk) #1 check;
    #8 rst_n = 1'b1;
    repeat (20) @(posedge clk) #1 check;

    known_count = $countones(known_bad);
    floating_count = $countones(floating_bad);
    $display("inputs known: %0d unknown output bits (a d re we done fail fail_address %b)",
             known_count, known_bad);
    $display("ack and q never driven: %0d unknown output bits (%b)", floating_count, floating_bad);
    $display("unknown_outputs = %0d", known_count + floating_count);
    $finish;
  end

endmodule
