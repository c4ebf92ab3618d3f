`timescale 1ns / 1ps

module bist_case #(
    parameter bit ACK_POWERUP  = 1'b0,
    parameter bit SLOW         = 1'b0,   // 8 ns access instead of the model's defaults
    parameter int START_CYCLES = 0,      // cycles from reset release to BIST_EN rising
    parameter int STUCK_ROW    = -1,     // no stuck cell when negative
    parameter int STUCK_BIT    = 0,
    parameter bit STUCK_VALUE  = 1'b0,
    parameter bit ACK_STUCK    = 1'b0,   // ACK held at its power-up level
    parameter int TOGGLE_NS    = 0       // an ACK toggle before the start, as on a supply ramp
) (
    input logic clk,
    input logic rst_n
);

  localparam int OPERATIONS = 160;

  // 8 ns access with the default stage split, the ACK times scaled alike
  localparam real SLOW_SCALE = 8.0 / 2.11;

  logic        bist_en = 1'b0;
  logic        ack;
  logic [15:0] q;
  logic [3:0]  a;
  logic [15:0] d;
  logic        re;
  logic        we;
  logic        done;
  logic        fail;
  logic [3:0]  fail_address;

  hohvik_bist sequencer (
      .clk, .rst_n, .bist_en, .ack, .q, .a, .d, .re, .we, .done, .fail, .fail_address
  );

  if (SLOW) begin : timing
    hohvik #(
        .T_DETECT_NS(0.15 * SLOW_SCALE),
        .T_PULSE_NS(0.81 * SLOW_SCALE),
        .T_WORDLINE_NS(0.35 * SLOW_SCALE),
        .T_REPLICA_NS(0.47 * SLOW_SCALE),
        .T_REPLICA_TMARGIN_NS(0.38 * SLOW_SCALE),
        .T_LATCH_NS(0.16 * SLOW_SCALE),
        .T_OUTPUT_NS(0.17 * SLOW_SCALE),
        .T_READ_ACK_NS(4.25 * SLOW_SCALE),
        .T_WRITE_ACK_NS(4.25 * SLOW_SCALE),
        .ACK_POWERUP(ACK_POWERUP)
    ) memory (
        .A(a), .D(d), .Q(q), .RE(re), .WE(we), .TMARGIN(1'b0), .ACK(ack)
    );
  end else begin : timing
    hohvik #(
        .ACK_POWERUP(ACK_POWERUP)
    ) memory (
        .A(a), .D(d), .Q(q), .RE(re), .WE(we), .TMARGIN(1'b0), .ACK(ack)
    );
  end

  // PLANTED FAULTS
  if (STUCK_ROW >= 0) begin : stuck
    initial force timing.memory.word[STUCK_ROW].bits[STUCK_BIT] = STUCK_VALUE;
  end

  if (ACK_STUCK) begin : silent
    initial force timing.memory.ACK = ACK_POWERUP;
  end

  // A variable keeps its forced value after release, so this is one toggle.
  if (TOGGLE_NS > 0) begin : ramp
    initial begin
      #(TOGGLE_NS);
      force timing.memory.ACK = !ACK_POWERUP;
      release timing.memory.ACK;
    end
  end

  // START
  logic ack_before_start;

  initial begin
    @(posedge rst_n);
    repeat (START_CYCLES) @(posedge clk);
    #2 bist_en = 1'b1;
    ack_before_start = ack;
  end

  // EXPECTED MARCH C- OPERATIONS
  logic       expected_write [OPERATIONS];
  logic [3:0] expected_address [OPERATIONS];
  logic       expected_value [OPERATIONS];
  int         expected_count = 0;

  task expect_operation(input logic write, input int address, input logic value);
    expected_write[expected_count]   = write;
    expected_address[expected_count] = address[3:0];
    expected_value[expected_count]   = value;
    expected_count++;
  endtask

  initial begin : march
    int address;
    for (address = 0; address < 16; address++) expect_operation(1'b1, address, 1'b0);
    for (address = 0; address < 16; address++) begin
      expect_operation(1'b0, address, 1'b0);
      expect_operation(1'b1, address, 1'b1);
    end
    for (address = 0; address < 16; address++) begin
      expect_operation(1'b0, address, 1'b1);
      expect_operation(1'b1, address, 1'b0);
    end
    for (address = 15; address >= 0; address--) begin
      expect_operation(1'b0, address, 1'b0);
      expect_operation(1'b1, address, 1'b1);
    end
    for (address = 15; address >= 0; address--) begin
      expect_operation(1'b0, address, 1'b1);
      expect_operation(1'b1, address, 1'b0);
    end
    for (address = 15; address >= 0; address--) expect_operation(1'b0, address, 1'b0);
  end

  // PORT MONITOR
  // Starts are found as the model finds them, so a glitch that the model takes for an
  // operation is recorded too.
  int          operations = 0;
  int          monitor_errors = 0;
  logic [3:0]  last_a;
  logic [15:0] last_d;
  logic        last_re = 1'b0;
  logic        last_we = 1'b0;
  logic        ack_at_start;

  task monitor_error(input string message);
    monitor_errors++;
    if (!ACK_STUCK && monitor_errors <= 3) $display("%m: operation %0d: %s", operations, message);
  endtask

  function string kind(input logic write);
    if (write) return "write";
    return "read";
  endfunction

  task record(input logic write);
    if (operations >= OPERATIONS)
      monitor_error("extra operation");
    else if (write !== expected_write[operations] || a !== expected_address[operations])
      monitor_error($sformatf("%s at %0d, expected %s at %0d", kind(write), a,
                              kind(expected_write[operations]), expected_address[operations]));
    else if (write && d !== {16{expected_value[operations]}})
      monitor_error($sformatf("wrote %h, expected all %b", d, expected_value[operations]));
    operations++;
  endtask

  always @(a or d or re or we) begin
    if (rst_n === 1'b1) begin
      if (we === 1'b1 && last_we === 1'b1 && (a !== last_a || d !== last_d))
        monitor_error("A or D moved while WE was high");
      if (re === 1'b1 && we === 1'b1) monitor_error("RE and WE both high");

      if ((last_re === 1'b1 && re !== 1'b1 || last_we === 1'b1 && we !== 1'b1)
          && ack === ack_at_start)
        monitor_error("RE or WE fell before ACK toggled");
      // The sequencer's compare passes an unknown bit, so it is caught here.
      if (last_re === 1'b1 && re !== 1'b1 && $isunknown(q))
        monitor_error($sformatf("Q %h unknown at the end of a read", q));

      if (we === 1'b1 && last_we !== 1'b1) begin
        ack_at_start = ack;
        record(1'b1);
      end else if (we === 1'b0 && re === 1'b1 && (last_re !== 1'b1 || a !== last_a)) begin
        ack_at_start = ack;
        record(1'b0);
      end
    end

    last_a  = a;
    last_d  = d;
    last_re = re;
    last_we = we;
  end

  // OUTCOME
  logic fail_seen = 1'b0;                // FAIL high or unknown at any edge after the start
  int   done_rises = 0;
  int   cycles = 0;                      // from BIST_EN to the first DONE
  logic last_done = 1'b0;

  always @(posedge clk)
    if (bist_en) begin
      if (fail !== 1'b0) fail_seen <= 1'b1;
      if (done === 1'b1 && last_done !== 1'b1) done_rises <= done_rises + 1;
      if (done_rises == 0) cycles <= cycles + 1;
      last_done <= done;
    end

  // Called once at the end; passed is 0 if any part of the case went wrong.
  task judge(output logic passed);
    logic expect_fail;
    logic [3:0] expect_address;
    int violations;

    expect_fail    = STUCK_ROW >= 0 || ACK_STUCK;
    expect_address = ACK_STUCK ? 4'd0 : STUCK_ROW[3:0];
    violations     = timing.memory.rule_violations;
    passed         = 1'b1;

    if (done !== 1'b1 || done_rises != 1) passed = 1'b0;
    if (expect_fail) begin
      if (fail !== 1'b1 || fail_address !== expect_address) passed = 1'b0;
    end else begin
      if (fail_seen || fail !== 1'b0) passed = 1'b0;
    end
    if (violations != 0) passed = 1'b0;
    if (!ACK_STUCK && (monitor_errors != 0 || operations != OPERATIONS)) passed = 1'b0;

    $display({"%m %s: done %b (%0d rises, %0d cycles), fail %b, fail_address %0d, ",
              "%0d operations, %0d port errors, %0d rule violations"},
             passed ? "pass" : "FAIL", done, done_rises, cycles, fail, fail_address, operations,
             monitor_errors, violations);
  endtask

endmodule
