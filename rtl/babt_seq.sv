// Channel sequencer of the analog test bus: break-before-make switching and power-down.
`timescale 1ns/1ps

module babt_seq #(
  parameter int READY_CYCLES = 250,  // 5 us at 50 MHz
  parameter int GAP_CYCLES   = 2     // dead time between two channels, at least 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [2:0] sel,
  input  logic [4:0] trim_code,
  output logic [7:0] ch_en,
  output logic       pd,
  output logic       oe,
  output logic [4:0] trim,
  output logic       ready
);

  localparam int COUNT_WIDTH = $clog2(READY_CYCLES + 1) > 0 ? $clog2(READY_CYCLES + 1) : 1;
  localparam int GAP_WIDTH   = $clog2(GAP_CYCLES + 1) > 0 ? $clog2(GAP_CYCLES + 1) : 1;

  typedef enum logic [2:0] {
    OFF,      // powered down, no channel
    CLOSE,    // channel closed, amplifier still off
    ACTIVE,   // channel closed, amplifier on
    BREAK,    // amplifier on, no channel, dead time running
    RELEASE   // amplifier off, channel still closed
  } state_t;

  state_t                 state, state_next;
  logic [2:0]             channel, channel_next;
  logic [7:0]             ch_en_next;
  logic                   power, power_next;
  logic [COUNT_WIDTH-1:0] count, count_next;
  logic [GAP_WIDTH-1:0]   gap, gap_next;
  logic                   ready_next;

  // NEXT STATE
  always_comb begin
    state_next   = state;
    channel_next = channel;
    ch_en_next   = ch_en;
    power_next   = power;
    gap_next     = gap;

    case (state)
      OFF: begin
        if (gap != '0) begin
          gap_next = gap - 1'b1;
        end else if (en) begin
          state_next   = CLOSE;
          channel_next = sel;
          ch_en_next   = 8'b1 << sel;
        end
      end

      CLOSE: begin
        if (en) begin
          state_next = ACTIVE;
          power_next = 1'b1;
        end else begin
          state_next = OFF;
          ch_en_next = '0;
          gap_next   = GAP_WIDTH'(GAP_CYCLES - 1);
        end
      end

      ACTIVE: begin
        if (!en) begin
          state_next = RELEASE;
          power_next = 1'b0;
        end else if (sel != channel) begin
          state_next = BREAK;
          ch_en_next = '0;
          gap_next   = GAP_WIDTH'(GAP_CYCLES - 1);
        end
      end

      BREAK: begin
        if (!en) begin
          state_next = OFF;
          power_next = 1'b0;
          gap_next   = (gap != '0) ? gap - 1'b1 : '0;
        end else if (gap != '0) begin
          gap_next = gap - 1'b1;
        end else begin
          state_next   = ACTIVE;
          channel_next = sel;
          ch_en_next   = 8'b1 << sel;
        end
      end

      RELEASE: begin
        state_next = OFF;
        ch_en_next = '0;
        gap_next   = GAP_WIDTH'(GAP_CYCLES - 1);
      end

      default: begin
        state_next = OFF;
        ch_en_next = '0;
        power_next = 1'b0;
      end
    endcase
  end

  // READY COUNT
  // The count starts on the edge that powers the amplifier up and keeps running
  // through channel switches; only a power-down clears it.
  always_comb begin
    if (!power_next)
      count_next = '0;
    else if (!power)
      count_next = '0;
    else if (count != COUNT_WIDTH'(READY_CYCLES))
      count_next = count + 1'b1;
    else
      count_next = count;
    ready_next = (state_next == ACTIVE) && (count_next == COUNT_WIDTH'(READY_CYCLES));
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= OFF;
      channel <= '0;
      ch_en   <= '0;
      power   <= 1'b0;
      count   <= '0;
      gap     <= '0;
      ready   <= 1'b0;
      trim    <= '0;
    end else begin
      state   <= state_next;
      channel <= channel_next;
      ch_en   <= ch_en_next;
      power   <= power_next;
      count   <= count_next;
      gap     <= gap_next;
      ready   <= ready_next;
      trim    <= trim_code;
    end
  end

  // oe and pd come from one flop so that they can never disagree
  assign pd = ~power;
  assign oe = power;

endmodule
