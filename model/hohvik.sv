// Real-number model of the Hohvik macro, timed stage by stage and carrying its margins.
`timescale 1ns / 1ps

module hohvik #(
    // Defaults are typical-corner figures whose stage sum equals the read access of the whole
    // macro at tt in the last CI run (2.11 ns, schematic with the extracted replica). The split
    // among the stages is estimated. The model bench replaces every value with block runs.

    // READ ACCESS STAGES
    parameter real T_DETECT_NS          = 0.15,   // start edge at the pin to transition pulse
    parameter real T_PULSE_NS           = 0.81,   // transition pulse width
    parameter real T_WORDLINE_NS        = 0.35,   // pulse end to the dummy wordline enable DWL_EN
    parameter real T_REPLICA_NS         = 0.47,   // DWL_EN to SEN, TMARGIN low
    parameter real T_REPLICA_TMARGIN_NS = 0.38,   // DWL_EN to SEN, TMARGIN high
    parameter real T_LATCH_NS           = 0.16,   // SEN to the far latch's enable
    parameter real T_OUTPUT_NS          = 0.17,   // latch enable to Q

    // CYCLE
    parameter real T_READ_ACK_NS        = 4.25,   // read start edge to ACK toggle
    parameter real T_WRITE_ACK_NS       = 4.25,   // write start edge to ACK toggle

    // MARGINS AND LEAKAGE
    parameter real MARGIN_LOW_MV        = 458.0,  // discharging bitline below the trip point at SEN
    parameter real MARGIN_LOW_TMARGIN_MV = 300.0, // the same with TMARGIN high
    parameter real MARGIN_HIGH_MV       = 567.0,  // high bitline above the trip point at SEN
    parameter real HOLD_SNM_MV          = 297.0,
    parameter real WRITE_MARGIN_MV      = 184.0,
    parameter real STANDBY_UA           = 0.084,

    parameter bit  ACK_POWERUP          = 1'b0    // ACK's level after the supply ramp is arbitrary
) (
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic        RE,
    input  logic        WE,
    input  logic        TMARGIN,
    output logic        ACK
);

  // ACCESS TIME
  localparam real ACCESS_NS = T_DETECT_NS + T_PULSE_NS + T_WORDLINE_NS + T_REPLICA_NS
                            + T_LATCH_NS + T_OUTPUT_NS;
  localparam real ACCESS_TMARGIN_NS = ACCESS_NS - T_REPLICA_NS + T_REPLICA_TMARGIN_NS;

  initial
    if (T_READ_ACK_NS <= ACCESS_NS || T_WRITE_ACK_NS <= T_DETECT_NS + T_PULSE_NS + T_WORDLINE_NS)
      $fatal(1, "hohvik: ACK comes before the operation it ends");

  // ARRAY
  // One generate block a word, so that a testbench can force a single cell.
  logic [255:0] contents;

  for (genvar row = 0; row < 16; row++) begin : word
    logic [15:0] bits = 'x;
    assign contents[16 * row +: 16] = bits;
  end

  // START EVENTS
  // A read starts on RE rising, or on an address change while RE is high, and WE high blocks
  // reads. A write starts on WE rising. Events within one pulse width give one operation.
  logic        busy = 1'b0;
  logic        write_pending;
  realtime     pulse_end;
  event        pulse_request;
  int unsigned rule_violations = 0;   // starts before ACK, address moved under WE

  logic [3:0]  last_a;
  logic        last_re = 1'b0;
  logic        last_we = 1'b0;

  logic read_start;
  logic write_start;

  always @(A or RE or WE) begin
    read_start  = !WE && RE && (!last_re || A !== last_a);
    write_start = WE && !last_we;

    if (WE && last_we && (A !== last_a)) begin
      rule_violations++;
      $display("%t hohvik: address moved while WE was high", $realtime);
    end

    if (read_start || write_start) begin
      if (busy) begin
        rule_violations++;
        $display("%t hohvik: start before ACK, operation lost", $realtime);
      end else begin
        write_pending = write_start;
        pulse_end = $realtime + T_DETECT_NS + T_PULSE_NS;
        -> pulse_request;
      end
    end

    last_a  = A;
    last_re = RE;
    last_we = WE;
  end

  // OPERATION
  initial begin
    ACK = ACK_POWERUP;
    Q   = 'x;
  end

  always begin : operation
    logic [3:0]  address;
    logic [15:0] stored;
    logic [15:0] sensed;
    real         low_margin;

    @(pulse_request);
    // Compared to half the time precision, since a shorter wait rounds to none.
    while (pulse_end - $realtime > 0.0005) #(pulse_end - $realtime);
    busy    = 1'b1;
    address = A;

    if (write_pending) begin
      #(T_WORDLINE_NS);
      if (WRITE_MARGIN_MV > 0.0) word_write(address, D);
      #(T_WRITE_ACK_NS - T_DETECT_NS - T_PULSE_NS - T_WORDLINE_NS);
    end else begin
      #(T_WORDLINE_NS + (TMARGIN ? T_REPLICA_TMARGIN_NS : T_REPLICA_NS));

      // A cell that stores 1 discharges its bitline. Below zero margin the bitline is still on
      // the wrong side of the trip point at SEN, so the latch takes the other value.
      stored     = HOLD_SNM_MV > 0.0 ? contents[16 * address +: 16] : 'x;
      low_margin = TMARGIN ? MARGIN_LOW_TMARGIN_MV : MARGIN_LOW_MV;
      for (int bit_index = 0; bit_index < 16; bit_index++)
        if (stored[bit_index] === 1'b1) sensed[bit_index] = low_margin > 0.0;
        else if (stored[bit_index] === 1'b0) sensed[bit_index] = MARGIN_HIGH_MV <= 0.0;
        else sensed[bit_index] = 1'bx;

      #(T_LATCH_NS + T_OUTPUT_NS);
      Q = sensed;
      #(T_READ_ACK_NS - (TMARGIN ? ACCESS_TMARGIN_NS : ACCESS_NS));
    end

    ACK  = !ACK;
    busy = 1'b0;
  end

  task automatic word_write(input logic [3:0] address, input logic [15:0] value);
    for (int row = 0; row < 16; row++)
      if (address == row) write_row(row, value);
  endtask

  // Generate blocks can't be indexed by a variable, so each row is written by name.
  task automatic write_row(input int row, input logic [15:0] value);
    case (row)
      0:  word[0].bits  = value;
      1:  word[1].bits  = value;
      2:  word[2].bits  = value;
      3:  word[3].bits  = value;
      4:  word[4].bits  = value;
      5:  word[5].bits  = value;
      6:  word[6].bits  = value;
      7:  word[7].bits  = value;
      8:  word[8].bits  = value;
      9:  word[9].bits  = value;
      10: word[10].bits = value;
      11: word[11].bits = value;
      12: word[12].bits = value;
      13: word[13].bits = value;
      14: word[14].bits = value;
      15: word[15].bits = value;
      default: ;
    endcase
  endtask

endmodule
