// Channel sequencer and trim register of the analog test bus.
`timescale 1ns/1ps

module babt_seq #(
  parameter int READY_CYCLES = 250,  // 5 us at 50 MHz
  parameter int GAP_CYCLES   = 2,    // dead time between two channels, at least 1
  parameter int BOOST_CYCLES = 50    // bias start after power-up, 1 us
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [3:0]  sel,         // sel[3] picks the bank: 0 = bank A (channels 0-7), 1 = bank B (8-15)
  input  logic [4:0]  trim_code,
  input  logic        trim_load,
  input  logic [5:0]  fuse_word,   // [4:0] code, [5] odd parity over the whole word
  input  logic        fuse_valid,  // asynchronous level from the die's fuse controller
  output logic [15:0] ch_en,
  output logic [1:0]  bank_en,     // [0] bank A switch, [1] bank B switch
  output logic        pd,
  output logic        oe,
  output logic        boost,
  output logic [4:0]  trim,
  output logic        trim_valid,
  output logic        trim_override,
  output logic        fuse_error,
  output logic        ready
);

  localparam int COUNT_WIDTH = $clog2(READY_CYCLES + 1) > 0 ? $clog2(READY_CYCLES + 1) : 1;
  localparam int GAP_WIDTH   = $clog2(GAP_CYCLES + 1) > 0 ? $clog2(GAP_CYCLES + 1) : 1;
  localparam int BOOST_WIDTH = $clog2(BOOST_CYCLES + 1) > 0 ? $clog2(BOOST_CYCLES + 1) : 1;
  localparam logic [4:0] TRIM_RESET = 5'd16;  // mid-scale until a code is read or loaded

  // FUSE READ EDGE
  // Edges are counted from the first one that samples fuse_valid high, which is edge 1.
  localparam int FUSE_SYNC_FLOPS = 2;
  localparam int FUSE_HIGH_EDGES = 4;
  localparam int FUSE_READ_EDGE  = FUSE_SYNC_FLOPS + FUSE_HIGH_EDGES;
  localparam int FUSE_RUN_WIDTH  = $clog2(FUSE_HIGH_EDGES) > 0 ? $clog2(FUSE_HIGH_EDGES) : 1;

  typedef enum logic [2:0] {
    OFF,      // powered down, no channel
    CLOSE,    // channel closed, amplifier still off
    ACTIVE,   // channel closed, amplifier on
    BREAK,    // amplifier on, no channel, dead time running
    RELEASE   // amplifier off, channel still closed
  } state_t;

  state_t                 state, state_next;
  logic [3:0]             channel, channel_next;
  logic [15:0]            ch_en_next;
  logic [1:0]             bank_en_next;
  logic                   power, power_next;
  logic [COUNT_WIDTH-1:0] count, count_next;
  logic [GAP_WIDTH-1:0]   gap, gap_next;
  logic                   ready_next;
  logic [BOOST_WIDTH-1:0] boost_count, boost_count_next;
  logic                   boost_next;
  logic                   fuse_meta, fuse_seen;      // fuse_valid after one and two flops
  logic [FUSE_RUN_WIDTH-1:0] fuse_run, fuse_run_next; // earlier edges in a row that sampled fuse_seen high
  logic                   fuse_take;
  logic                   sel_bank, channel_bank;    // bank of sel and of the last channel
  logic [4:0]             fuse_code;
  logic                   fuse_odd;
  logic [4:0]             trim_next;
  logic                   trim_valid_next, trim_override_next, fuse_error_next;

  // Icarus can't make a process sensitive to part of a vector, so the bit selects stay outside
  assign sel_bank     = sel[3];
  assign channel_bank = channel[3];
  assign fuse_code    = fuse_word[4:0];
  assign fuse_odd     = ^fuse_word;

  // NEXT STATE
  // A bank switch closes with a channel of its bank and stays closed through a dead time within
  // that bank. Every edge that opens a bank switch starts a dead time of its own, so the other
  // bank's switch closes GAP_CYCLES later at the earliest. Reset opens every switch between two
  // edges, so it loads GAP_CYCLES rather than GAP_CYCLES - 1, and the first channel after a reset
  // closes on the edge GAP_CYCLES + 1 after its release, GAP_CYCLES periods after the switches opened.
  always_comb begin
    state_next   = state;
    channel_next = channel;
    ch_en_next   = ch_en;
    bank_en_next = bank_en;
    power_next   = power;
    gap_next     = gap;

    case (state)
      OFF: begin
        if (gap != '0) begin
          gap_next = gap - 1'b1;
        end else if (en) begin
          state_next   = CLOSE;
          channel_next = sel;
          ch_en_next   = 16'b1 << sel;
          bank_en_next = 2'b1 << sel_bank;
        end
      end

      CLOSE: begin
        if (en) begin
          state_next = ACTIVE;
          power_next = 1'b1;
        end else begin
          state_next   = OFF;
          ch_en_next   = '0;
          bank_en_next = '0;
          gap_next     = GAP_WIDTH'(GAP_CYCLES - 1);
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
          if (sel_bank != channel_bank)
            bank_en_next = '0;
        end
      end

      BREAK: begin
        if (!en) begin
          state_next = OFF;
          power_next = 1'b0;
          if (bank_en != '0) begin
            bank_en_next = '0;
            gap_next     = GAP_WIDTH'(GAP_CYCLES - 1);
          end else begin
            gap_next = (gap != '0) ? gap - 1'b1 : '0;
          end
        end else if (gap != '0) begin
          gap_next = gap - 1'b1;
        end else if (bank_en != '0 && sel_bank != channel_bank) begin
          bank_en_next = '0;
          gap_next     = GAP_WIDTH'(GAP_CYCLES - 1);
        end else begin
          state_next   = ACTIVE;
          channel_next = sel;
          ch_en_next   = 16'b1 << sel;
          bank_en_next = 2'b1 << sel_bank;
        end
      end

      RELEASE: begin
        state_next   = OFF;
        ch_en_next   = '0;
        bank_en_next = '0;
        gap_next     = GAP_WIDTH'(GAP_CYCLES - 1);
      end

      default: begin
        state_next   = OFF;
        ch_en_next   = '0;
        bank_en_next = '0;
        power_next   = 1'b0;
        gap_next     = GAP_WIDTH'(GAP_CYCLES - 1);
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

  // BOOST
  // A power-down does not cut the boost short, and a power-up while it runs starts it again.
  always_comb begin
    if (power_next && !power) begin
      boost_next       = (BOOST_CYCLES > 0);
      boost_count_next = (BOOST_CYCLES > 1) ? BOOST_WIDTH'(BOOST_CYCLES - 1) : '0;
    end else if (boost_count != '0) begin
      boost_next       = 1'b1;
      boost_count_next = boost_count - 1'b1;
    end else begin
      boost_next       = 1'b0;
      boost_count_next = '0;
    end
  end

  // FUSE FILTER
  // A pulse on fuse_valid shorter than FUSE_HIGH_EDGES clocks reads nothing. The word is taken on
  // edge FUSE_READ_EDGE, the FUSE_HIGH_EDGES-th edge in a row that samples fuse_seen high.
  always_comb begin
    if (!fuse_seen)
      fuse_run_next = '0;
    else if (fuse_run != FUSE_RUN_WIDTH'(FUSE_HIGH_EDGES - 1))
      fuse_run_next = fuse_run + 1'b1;
    else
      fuse_run_next = fuse_run;
  end

  assign fuse_take = fuse_seen && (fuse_run == FUSE_RUN_WIDTH'(FUSE_READ_EDGE - FUSE_SYNC_FLOPS - 1));

  // TRIM REGISTER
  // The fuse word is read once a reset. A trim_load in the same cycle wins, and fuse_error stays as
  // the record of a refused word until reset.
  always_comb begin
    trim_next          = trim;
    trim_valid_next    = trim_valid;
    trim_override_next = trim_override;
    fuse_error_next    = fuse_error;
    if (trim_load) begin
      trim_next          = trim_code;
      trim_valid_next    = 1'b1;
      trim_override_next = 1'b1;
    end else if (fuse_take && !trim_valid && !fuse_error) begin
      if (fuse_odd) begin
        trim_next       = fuse_code;
        trim_valid_next = 1'b1;
      end else begin
        fuse_error_next = 1'b1;
      end
    end
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= OFF;
      channel       <= '0;
      ch_en         <= '0;
      bank_en       <= '0;
      power         <= 1'b0;
      count         <= '0;
      gap           <= GAP_WIDTH'(GAP_CYCLES);
      ready         <= 1'b0;
      boost         <= 1'b0;
      boost_count   <= '0;
      fuse_meta     <= 1'b0;
      fuse_seen     <= 1'b0;
      fuse_run      <= '0;
      trim          <= TRIM_RESET;
      trim_valid    <= 1'b0;
      trim_override <= 1'b0;
      fuse_error    <= 1'b0;
    end else begin
      state         <= state_next;
      channel       <= channel_next;
      ch_en         <= ch_en_next;
      bank_en       <= bank_en_next;
      power         <= power_next;
      count         <= count_next;
      gap           <= gap_next;
      ready         <= ready_next;
      boost         <= boost_next;
      boost_count   <= boost_count_next;
      fuse_meta     <= fuse_valid;
      fuse_seen     <= fuse_meta;
      fuse_run      <= fuse_run_next;
      trim          <= trim_next;
      trim_valid    <= trim_valid_next;
      trim_override <= trim_override_next;
      fuse_error    <= fuse_error_next;
    end
  end

  // oe and pd come from one flop so that they can never disagree
  assign pd = ~power;
  assign oe = power;

endmodule
