// Writes and reads the model once each way and prints its read access from the start edge to Q.
`timescale 1ns / 1ps

module hohvik_model_tb;

  `include "hohvik_parameters.svh"

  localparam real TIMEOUT_NS = 100.0;

  logic [3:0]  address = 4'd0;
  logic [15:0] data = 16'h0000;
  logic        read_enable = 1'b0;
  logic        write_enable = 1'b0;
  logic        test_margin = 1'b0;
  wire  [15:0] q;
  wire         ack;

  hohvik #(
      .T_DETECT_NS(T_DETECT_NS),
      .T_PULSE_NS(T_PULSE_NS),
      .T_WORDLINE_NS(T_WORDLINE_NS),
      .T_REPLICA_NS(T_REPLICA_NS),
      .T_REPLICA_TMARGIN_NS(T_REPLICA_TMARGIN_NS),
      .T_LATCH_NS(T_LATCH_NS),
      .T_OUTPUT_NS(T_OUTPUT_NS),
      .T_READ_ACK_NS(T_READ_ACK_NS),
      .T_WRITE_ACK_NS(T_WRITE_ACK_NS),
      .MARGIN_LOW_MV(MARGIN_LOW_MV),
      .MARGIN_LOW_TMARGIN_MV(MARGIN_LOW_TMARGIN_MV),
      .MARGIN_HIGH_MV(MARGIN_HIGH_MV),
      .HOLD_SNM_MV(HOLD_SNM_MV),
      .WRITE_MARGIN_MV(WRITE_MARGIN_MV),
      .STANDBY_UA(STANDBY_UA)
  ) dut (
      .A(address),
      .D(data),
      .Q(q),
      .RE(read_enable),
      .WE(write_enable),
      .TMARGIN(test_margin),
      .ACK(ack)
  );

  real access_ns = 0.0;
  real access_tmargin_ns = 0.0;

  // ACK HANDSHAKE
  task automatic wait_ack(input string operation);
    logic level;
    level = ack;
    fork
      begin
        wait (ack !== level);
      end
      begin
        #(TIMEOUT_NS);
        $fatal(1, "hohvik_model_tb: no ACK after the %s", operation);
      end
    join_any
    disable fork;
  endtask

  task automatic write_word(input logic [3:0] where, input logic [15:0] value);
    address = where;
    data = value;
    #1 write_enable = 1'b1;
    wait_ack("write");
    #1 write_enable = 1'b0;
    #5;
  endtask

  // Q must move to the word, so the first change of Q ends the access.
  task automatic read_word(input logic [3:0] where, input logic [15:0] expected, output real delay);
    realtime start;
    address = where;
    #1 read_enable = 1'b1;
    start = $realtime;
    fork
      begin
        @(q);
      end
      begin
        #(TIMEOUT_NS);
        $fatal(1, "hohvik_model_tb: Q never moved on a read");
      end
    join_any
    disable fork;
    delay = $realtime - start;
    if (q !== expected) $fatal(1, "hohvik_model_tb: read %h, expected %h", q, expected);
    wait_ack("read");
    #1 read_enable = 1'b0;
    #5;
  endtask

  // OPERATIONS
  // As in the column testbench: a 0 is read over a 1, then a 1 over the 0.
  initial begin
    real first_ns;
    real second_ns;
    #80;
    write_word(4'd0, 16'h0000);
    read_word(4'd0, 16'h0000, first_ns);
    write_word(4'd0, 16'hffff);
    read_word(4'd0, 16'hffff, second_ns);
    access_ns = first_ns > second_ns ? first_ns : second_ns;

    test_margin = 1'b1;
    write_word(4'd0, 16'h0000);
    read_word(4'd0, 16'h0000, access_tmargin_ns);

    if (dut.rule_violations != 0) $fatal(1, "hohvik_model_tb: %0d port rule violations", dut.rule_violations);
    $display("access_ns = %.4f", access_ns);
    $display("access_tmargin_ns = %.4f", access_tmargin_ns);
    $finish;
  end

endmodule
