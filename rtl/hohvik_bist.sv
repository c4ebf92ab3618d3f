// March C- sequencer that tests the Hohvik macro through its own ports and ACK handshake.
module hohvik_bist #(
    parameter int ACK_TIMEOUT = 63            // clock cycles allowed for one ACK toggle
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bist_en,              // a rising edge starts a test
    input  logic        ack,                  // asynchronous, toggles once per operation
    input  logic [15:0] q,
    output logic [3:0]  a,
    output logic [15:0] d,
    output logic        re,
    output logic        we,
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_address
);

  // MARCH C- ELEMENTS
  // 0: up w0   1: up r0 w1   2: up r1 w0   3: down r0 w1   4: down r1 w0   5: down r0
  localparam int LAST_ELEMENT = 5;

  typedef enum logic [2:0] {IDLE, ARM, SETUP, STROBE, WAIT, RELEASE} state_t;

  state_t      state;
  logic [2:0]  element;
  logic        step;                          // 0 for the element's first operation, 1 for its second
  logic [3:0]  address;
  logic [1:0]  ack_sync;
  logic        ack_seen;
  localparam int TIMER_BITS = $clog2(ACK_TIMEOUT + 1);
  logic [TIMER_BITS - 1:0] timer;
  logic        start_seen;

  // OPERATION DECODE
  logic        op_read;
  logic        op_value;                      // value read or written, all bits alike
  logic        two_steps;
  logic        descending;

  always_comb begin
    two_steps  = element != 3'd0 && element != LAST_ELEMENT[2:0];
    descending = element >= 3'd3;
    op_read    = element != 3'd0 && !step;
    case (element)
      3'd0:    op_value = 1'b0;
      3'd1:    op_value = step;
      3'd2:    op_value = !step;
      3'd3:    op_value = step;
      3'd4:    op_value = !step;
      default: op_value = 1'b0;
    endcase
  end

  logic last_step;
  logic last_address;

  assign last_step    = two_steps ? step : 1'b1;
  assign last_address = descending ? address == 4'd0 : address == 4'd15;

  // ACK SYNCHRONISER
  // ACK comes from the macro's own timing, so it is sampled through two flops. Q is settled well
  // before ACK toggles and is held until the next read, so it is read directly once ACK is seen.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ack_sync <= 2'b00;
    else        ack_sync <= {ack_sync[0], ack};

  logic ack_toggled;
  assign ack_toggled = ack_sync[1] != ack_seen;

  // START EDGE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) start_seen <= 1'b0;
    else        start_seen <= bist_en;

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      element      <= 3'd0;
      step         <= 1'b0;
      address      <= 4'd0;
      ack_seen     <= 1'b0;
      timer        <= '0;
      a            <= 4'd0;
      d            <= 16'h0000;
      re           <= 1'b0;
      we           <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      fail_address <= 4'd0;
    end else begin
      case (state)
        IDLE:
          if (bist_en && !start_seen) begin
            element <= 3'd0;
            step    <= 1'b0;
            address <= 4'd0;
            done    <= 1'b0;
            fail    <= 1'b0;
            state   <= ARM;
          end

        // ACK's level after power-up is arbitrary, so the first toggle is counted from here. The
        // synchroniser holds its reset value for two cycles after reset, so the level is taken
        // only once both flops agree.
        ARM:
          if (ack_sync[1] == ack_sync[0]) begin
            ack_seen <= ack_sync[1];
            state    <= SETUP;
          end

        // Address and data change only while RE and WE are low, so no read starts on them.
        SETUP: begin
          a     <= address;
          d     <= {16{op_value}};
          state <= STROBE;
        end

        STROBE: begin
          re    <= op_read;
          we    <= !op_read;
          timer <= '0;
          state <= WAIT;
        end

        WAIT:
          if (ack_toggled) begin
            ack_seen <= ack_sync[1];
            state    <= RELEASE;
          end else if (timer == TIMER_BITS'(ACK_TIMEOUT)) begin
            if (!fail) fail_address <= address;
            fail  <= 1'b1;
            re    <= 1'b0;
            we    <= 1'b0;
            done  <= 1'b1;
            state <= IDLE;
          end else begin
            timer <= timer + 1'b1;
          end

        RELEASE: begin
          re <= 1'b0;
          we <= 1'b0;
          if (re && q != {16{op_value}} && !fail) begin
            fail         <= 1'b1;
            fail_address <= address;
          end

          if (!last_step) begin
            step  <= 1'b1;
            state <= SETUP;
          end else if (!last_address) begin
            step    <= 1'b0;
            address <= descending ? address - 4'd1 : address + 4'd1;
            state   <= SETUP;
          end else if (element != LAST_ELEMENT[2:0]) begin
            element <= element + 3'd1;
            step    <= 1'b0;
            address <= element + 3'd1 >= 3'd3 ? 4'd15 : 4'd0;
            state   <= SETUP;
          end else begin
            done  <= 1'b1;
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
