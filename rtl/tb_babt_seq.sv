// Self-checking testbench of babt_seq against a cycle model and the sequencing rules.
`timescale 1ns/1ps

// Phases of the model, by which the bench counts where a reset fell
package tb_babt_seq_phases;
  typedef enum int {
    OFF_IDLE,    // powered down, no channel, a channel may close
    OFF_DEAD,    // powered down, no channel, dead time still running
    CLOSING,     // channel closed, amplifier still off
    CLOSED,      // channel closed, amplifier on
    DEAD_BANK,   // amplifier on, dead time, bank switch kept closed
    DEAD_NONE,   // amplifier on, dead time, no bank switch
    RELEASING    // amplifier off, channel still closed
  } seq_phase_t;
  localparam int SEQ_PHASES = 7;

  typedef enum int {
    WAITING,     // no fuse_valid seen, no trim_load
    SYNCING,     // fuse_valid inside the synchroniser, word not read yet
    FUSE_READ,   // fuse word read with odd parity
    FUSE_BAD,    // fuse word read with even parity and refused
    LOADED,      // trim_load taken, no fuse error
    LOADED_BAD   // trim_load taken after a refused fuse word
  } trim_phase_t;
  localparam int TRIM_PHASES = 6;

  // Edges counted from the first one that samples fuse_valid high, which is edge 1
  localparam int FUSE_SYNC_FLOPS = 2;
  localparam int FUSE_HIGH_EDGES = 4;
  localparam int FUSE_READ_EDGE  = FUSE_SYNC_FLOPS + FUSE_HIGH_EDGES;

  localparam realtime CLOCK_PERIOD = 20.0;
endpackage

// Cycle model of the sequencer, written from the rules rather than from the RTL states
module babt_seq_model
  import tb_babt_seq_phases::*;
#(
  parameter int READY_CYCLES = 250,
  parameter int GAP_CYCLES   = 2
) (
  input  int          boost_cycles,
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [3:0]  sel,
  input  logic [4:0]  trim_code,
  input  logic        trim_load,
  input  logic [5:0]  fuse_word,
  input  logic        fuse_valid,
  output logic [15:0] ch_en,
  output logic [1:0]  bank_en,
  output logic        pd,
  output logic        oe,
  output logic        boost,
  output logic [4:0]  trim,
  output logic        trim_valid,
  output logic        trim_override,
  output logic        fuse_error,
  output logic        ready
);

  int closed;     // closed channel, -1 for none
  int bank;       // closed bank switch, -1 for none
  bit powered;
  bit closing;    // closed from power-down, amplifier starts on the next edge
  bit leaving;    // amplifier already off, channel opens on the next edge
  int quiet;      // whole cycles with no channel closed since a channel or a bank switch opened,
                  // -1 from a reset until the first edge after it
  int up;         // cycles since power-up
  int boost_left; // boost cycles left, the present one included
  logic [FUSE_READ_EDGE-2:0] fuse_past;  // fuse_valid at the last edges, [0] the latest
  bit read_done;  // the fuse word was read since reset
  bit loaded;     // a trim_load was taken since reset

  // coverage
  int bank_redirects;     // sel left the kept bank during the dead time
  int bank_drops;         // en fell during a dead time with the bank switch kept
  int loads_before_read;  // first trim_load with the fuse word not read yet
  int loads_after_read;   // first trim_load after the fuse word was read
  int loads_at_read;      // trim_load on the edge of the fuse read
  int ignored_rises;      // fuse_valid rose after the read or a trim_load

  initial begin
    bank_redirects = 0; bank_drops = 0; loads_before_read = 0; loads_after_read = 0;
    loads_at_read = 0; ignored_rises = 0;
  end

  function automatic seq_phase_t seq_phase();
    if (!powered && closed < 0) begin
      if (quiet + 1 < GAP_CYCLES) return OFF_DEAD;
      return OFF_IDLE;
    end
    if (!powered) begin
      if (leaving) return RELEASING;
      return CLOSING;
    end
    if (closed >= 0) return CLOSED;
    if (bank >= 0) return DEAD_BANK;
    return DEAD_NONE;
  endfunction

  function automatic trim_phase_t trim_phase();
    if (loaded) begin
      if (fuse_error) return LOADED_BAD;
      return LOADED;
    end
    if (read_done) begin
      if (fuse_error) return FUSE_BAD;
      return FUSE_READ;
    end
    if (fuse_past != '0) return SYNCING;
    return WAITING;
  endfunction

  task automatic drive();
    ch_en   = (closed < 0) ? 16'h0000 : (16'h0001 << closed);
    bank_en = (bank < 0) ? 2'b00 : (2'b01 << bank);
    pd      = !powered;
    oe      = powered;
    boost   = (boost_left > 0);
    ready   = powered && (closed >= 0) && (up >= READY_CYCLES);
  endtask

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      closed        = -1;
      bank          = -1;
      powered       = 0;
      closing       = 0;
      leaving       = 0;
      quiet         = -1;
      up            = 0;
      boost_left    = 0;
      fuse_past     = '0;
      read_done     = 0;
      loaded        = 0;
      trim          = 5'd16;
      trim_valid    = 0;
      trim_override = 0;
      fuse_error    = 0;
    end else begin
      int none_cycles;
      bit seen;

      // CHANNELS AND BANKS
      none_cycles = (closed < 0) ? quiet + 1 : 0;
      if (closed < 0 && quiet < 1000)
        quiet = none_cycles;
      if (boost_left > 0)
        boost_left--;

      if (!powered && closed < 0) begin
        if (en && none_cycles >= GAP_CYCLES) begin
          closed  = sel;
          bank    = sel / 8;
          closing = 1;
        end
      end else if (!powered) begin
        if (leaving || !en) begin
          closed = -1;
          bank   = -1;
          quiet  = 0;
        end else begin
          powered    = 1;
          up         = 0;
          boost_left = boost_cycles;
        end
        leaving = 0;
        closing = 0;
      end else if (closed >= 0) begin
        if (!en) begin
          powered = 0;
          leaving = 1;
        end else if (sel != closed) begin
          if (sel / 8 != bank)
            bank = -1;
          closed = -1;
          quiet  = 0;
          up++;
        end else begin
          up++;
        end
      end else begin
        if (!en) begin
          powered = 0;
          if (bank >= 0) begin
            bank = -1;
            quiet = 0;
            bank_drops++;
          end
        end else begin
          up++;
          if (none_cycles >= GAP_CYCLES) begin
            if (bank >= 0 && sel / 8 != bank) begin
              bank  = -1;
              quiet = 0;
              bank_redirects++;
            end else begin
              closed = sel;
              bank   = sel / 8;
            end
          end
        end
      end

      if (up > READY_CYCLES)
        up = READY_CYCLES;

      // TRIM REGISTER
      // the read needs fuse_valid at the FUSE_HIGH_EDGES edges before the synchroniser's delay
      seen = &fuse_past[FUSE_READ_EDGE-2:FUSE_SYNC_FLOPS-1];
      if (fuse_valid && !fuse_past[0] && (read_done || loaded))
        ignored_rises++;
      fuse_past = {fuse_past[FUSE_READ_EDGE-3:0], fuse_valid};
      if (trim_load) begin
        if (!loaded && read_done) loads_after_read++;
        if (!loaded && !read_done) loads_before_read++;
        if (seen && !read_done && !loaded) loads_at_read++;
        trim          = trim_code;
        trim_valid    = 1;
        trim_override = 1;
        loaded        = 1;
      end else if (seen && !read_done && !loaded) begin
        read_done = 1;
        if (^fuse_word) begin
          trim       = fuse_word[4:0];
          trim_valid = 1;
        end else begin
          fuse_error = 1;
        end
      end
    end
    drive();
  end

endmodule

// Rule checks and model comparison for one sequencer instance
module babt_seq_checker
  import tb_babt_seq_phases::*;
#(
  parameter int READY_CYCLES = 250,
  parameter int GAP_CYCLES   = 2
) (
  input  int          boost_cycles,   // the instance's own BOOST_CYCLES
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [3:0]  sel,
  input  logic [4:0]  trim_code,
  input  logic        trim_load,
  input  logic [5:0]  fuse_word,
  input  logic        fuse_valid,
  input  logic [15:0] ch_en,
  input  logic [1:0]  bank_en,
  input  logic        pd,
  input  logic        oe,
  input  logic        boost,
  input  logic [4:0]  trim,
  input  logic        trim_valid,
  input  logic        trim_override,
  input  logic        fuse_error,
  input  logic        ready
);

  logic [15:0] model_ch_en;
  logic [1:0]  model_bank_en;
  logic        model_pd, model_oe, model_boost, model_ready;
  logic [4:0]  model_trim;
  logic        model_trim_valid, model_trim_override, model_fuse_error;

  babt_seq_model #(.READY_CYCLES(READY_CYCLES), .GAP_CYCLES(GAP_CYCLES)) model (
    .boost_cycles, .clk, .rst_n, .en, .sel, .trim_code, .trim_load, .fuse_word, .fuse_valid,
    .ch_en(model_ch_en), .bank_en(model_bank_en), .pd(model_pd), .oe(model_oe), .boost(model_boost),
    .trim(model_trim), .trim_valid(model_trim_valid), .trim_override(model_trim_override),
    .fuse_error(model_fuse_error), .ready(model_ready)
  );

  int failures;
  int unknowns;
  int checked;
  bit armed;          // a reset has been applied and released
  int ready_rises;
  int switches;
  int enables;
  int same_bank_switches;
  int other_bank_switches;
  int boosts;
  int boost_restarts;  // power-up while the last boost still ran
  int good_reads;
  int bad_reads;
  int resets_in_seq[SEQ_PHASES];
  int resets_in_trim[TRIM_PHASES];
  int resets_in_boost;

  // values sampled on the last clock edge
  logic       en_edge;
  logic [3:0] sel_edge;
  logic [4:0] trim_code_edge;
  logic       trim_load_edge;
  logic [5:0] fuse_word_edge;
  always @(posedge clk) begin
    en_edge        <= en;
    sel_edge       <= sel;
    trim_code_edge <= trim_code;
    trim_load_edge <= trim_load;
    fuse_word_edge <= fuse_word;
  end

  // fuse_valid at the last edges since reset, [0] the latest; a read is due on the last edge when
  // [FUSE_READ_EDGE-1:FUSE_SYNC_FLOPS] are all high
  logic [FUSE_READ_EDGE-1:0] fuse_edges;
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      fuse_edges <= '0;
    else
      fuse_edges <= {fuse_edges[FUSE_READ_EDGE-2:0], fuse_valid};
  end

  // history of the previous checked cycle
  logic [15:0] ch_en_prev;
  logic [1:0]  bank_en_prev;
  logic        pd_prev, ready_prev, boost_prev;
  logic [4:0]  trim_prev;
  logic        trim_valid_prev, trim_override_prev, fuse_error_prev;
  int          none_run;       // checked cycles in a row with no channel
  int          neither_run;    // checked cycles in a row with no bank switch
  int          last_bank;      // bank whose switch was last closed, -1 for none since reset
  bit          had_channel;    // a channel closed since the last reset
  int          powered_run;    // checked cycles in a row with pd low
  int          powerup_age;    // checked cycles since pd fell, 0 in the first powered cycle
  bit          history;

  function automatic void fail(string what);
    failures++;
    if (failures <= 20)
      $display("%0t %m: %s (ch_en=%h bank_en=%b pd=%b oe=%b boost=%b ready=%b trim=%0d valid=%b override=%b error=%b)",
               $time, what, ch_en, bank_en, pd, oe, boost, ready, trim, trim_valid, trim_override, fuse_error);
  endfunction

  function automatic int bank_of(logic [15:0] channels);
    return (channels[15:8] != 0) ? 1 : 0;
  endfunction

  initial begin
    failures = 0; unknowns = 0; checked = 0; armed = 0; history = 0;
    ready_rises = 0; switches = 0; enables = 0; same_bank_switches = 0; other_bank_switches = 0;
    boosts = 0; boost_restarts = 0; good_reads = 0; bad_reads = 0; resets_in_boost = 0;
    foreach (resets_in_seq[phase]) resets_in_seq[phase] = 0;
    foreach (resets_in_trim[phase]) resets_in_trim[phase] = 0;
  end

  always @(posedge rst_n) armed = 1;
  always @(negedge rst_n) history = 0;

  // BREAK-BEFORE-MAKE IN TIME
  // A reset opens the switches between two edges, so every dead time is timed in nanoseconds from
  // whatever opened them, and the first close after a reset is also timed from its release.
  realtime     channel_open_at, bank_open_at;
  realtime     released_at;
  realtime     channel_after_reset, bank_after_reset;  // first close from the last release, -1 before it
  realtime     shortest_channel_gap, shortest_bank_gap;
  logic [15:0] ch_en_last;
  logic [1:0]  bank_en_last;
  int          timed_closes;

  initial begin
    channel_open_at = 0.0; bank_open_at = 0.0; released_at = 0.0;
    channel_after_reset = -1.0; bank_after_reset = -1.0;
    shortest_channel_gap = 1.0e9; shortest_bank_gap = 1.0e9;
    ch_en_last = 'x; bank_en_last = 'x; timed_closes = 0;
  end

  always @(posedge rst_n) begin
    released_at         = $realtime;
    channel_after_reset = -1.0;
    bank_after_reset    = -1.0;
  end

  task automatic time_close(string what, realtime opened_at, inout realtime shortest,
                            inout realtime after_reset);
    realtime gap;
    gap = $realtime - opened_at;
    timed_closes++;
    if (gap < shortest) shortest = gap;
    if (gap < GAP_CYCLES * CLOCK_PERIOD - 0.001)
      fail($sformatf("%s closed %.3f ns after the last one opened", what, gap));
    if (after_reset < 0.0) begin
      after_reset = $realtime - released_at;
      if (after_reset < GAP_CYCLES * CLOCK_PERIOD - 0.001)
        fail($sformatf("first %s after reset closed %.3f ns after its release", what, after_reset));
    end
  endtask

  always @(ch_en) begin
    if (ch_en === 16'h0000) begin
      if (ch_en_last !== 16'h0000) channel_open_at = $realtime;
    end else if (!$isunknown(ch_en)) begin
      if (ch_en_last === 16'h0000)
        time_close("channel", channel_open_at, shortest_channel_gap, channel_after_reset);
      else
        fail("channel closed with no time open");
    end
    ch_en_last = ch_en;
  end

  always @(bank_en) begin
    if (bank_en === 2'b00) begin
      if (bank_en_last !== 2'b00) bank_open_at = $realtime;
    end else if (!$isunknown(bank_en)) begin
      if (bank_en_last === 2'b00)
        time_close("bank switch", bank_open_at, shortest_bank_gap, bank_after_reset);
      else
        fail("bank switch closed with no time open");
    end
    bank_en_last = bank_en;
  end

  // Called by the testbench just before it asserts reset
  task automatic note_reset();
    resets_in_seq[model.seq_phase()]++;
    resets_in_trim[model.trim_phase()]++;
    if (model_boost) resets_in_boost++;
  endtask

  // Called by the testbench while reset is held
  task automatic check_reset();
    if (ch_en !== 16'h0000 || bank_en !== 2'b00 || pd !== 1'b1 || oe !== 1'b0 || boost !== 1'b0 || ready !== 1'b0)
      fail("sequencer outputs not in the reset state");
    if (trim !== 5'd16 || trim_valid !== 1'b0 || trim_override !== 1'b0 || fuse_error !== 1'b0)
      fail("trim register not in the reset state");
  endtask

  // Called by the testbench between clock edges, reset released
  task automatic check_cycle();
    int b;
    if (!armed)
      return;
    checked++;

    // unknown outputs
    if ($isunknown(ch_en))         unknowns++;
    if ($isunknown(bank_en))       unknowns++;
    if ($isunknown(pd))            unknowns++;
    if ($isunknown(oe))            unknowns++;
    if ($isunknown(boost))         unknowns++;
    if ($isunknown(trim))          unknowns++;
    if ($isunknown(trim_valid))    unknowns++;
    if ($isunknown(trim_override)) unknowns++;
    if ($isunknown(fuse_error))    unknowns++;
    if ($isunknown(ready))         unknowns++;

    // cycle model
    if (ch_en !== model_ch_en)     fail($sformatf("ch_en differs from model %h", model_ch_en));
    if (bank_en !== model_bank_en) fail($sformatf("bank_en differs from model %b", model_bank_en));
    if (pd !== model_pd)           fail("pd differs from model");
    if (oe !== model_oe)           fail("oe differs from model");
    if (boost !== model_boost)     fail("boost differs from model");
    if (trim !== model_trim)       fail($sformatf("trim differs from model %0d", model_trim));
    if (trim_valid !== model_trim_valid)       fail("trim_valid differs from model");
    if (trim_override !== model_trim_override) fail("trim_override differs from model");
    if (fuse_error !== model_fuse_error)       fail("fuse_error differs from model");
    if (ready !== model_ready)     fail($sformatf("ready differs from model %b", model_ready));

    // rules that hold at every cycle
    if ($countones(ch_en) > 1) fail("two channels closed");
    if (oe !== !pd)            fail("oe is not the complement of pd");
    if (ready && pd)           fail("ready while powered down");
    if (ready && ch_en == 0)   fail("ready with no channel closed");
    if (ready && !en_edge)     fail("ready after en fell");
    if (bank_en == 2'b11)      fail("both bank switches closed");
    if (ch_en != 0 && bank_en !== (2'b01 << bank_of(ch_en)))
      fail("channel closed without its own bank switch alone");
    if (ch_en == 0 && bank_en != 0 && pd)
      fail("bank switch closed with no channel and the amplifier off");
    if (trim_override && !trim_valid)
      fail("trim_override without trim_valid");
    if (trim_valid && fuse_error && !trim_override)
      fail("trim_valid and fuse_error without an override");
    if (!trim_valid && trim !== 5'd16)
      fail("trim off mid-scale with no code read or loaded");

    if (history) begin
      // break-before-make
      if (ch_en_prev == 0 && ch_en != 0) begin
        if (had_channel && none_run < GAP_CYCLES)
          fail($sformatf("channel closed after %0d open cycles", none_run));
      end
      if (ch_en_prev != 0 && ch_en != 0 && ch_en != ch_en_prev)
        fail("channel changed with no open cycle");

      // bank switches: one closes only with a channel of its bank; a switch within a bank keeps
      // it, a switch to the other bank opens it with the old channel
      for (b = 0; b < 2; b++) begin
        if (!bank_en_prev[b] && bank_en[b]) begin
          if (ch_en_prev != 0 || ch_en == 0 || bank_of(ch_en) != b)
            fail("bank switch closed without a channel of its bank closing");
          if (last_bank >= 0 && last_bank != b && neither_run < GAP_CYCLES)
            fail($sformatf("bank switches changed after %0d cycles with neither", neither_run));
        end
      end
      if (ch_en_prev == 0 && ch_en != 0 && bank_en_prev != 0 && bank_en !== bank_en_prev)
        fail("dead time kept one bank switch and closed a channel of the other bank");
      if (ch_en_prev != 0 && ch_en == 0 && en_edge && !pd_prev) begin
        if (sel_edge[3] == bank_of(ch_en_prev)) begin
          same_bank_switches++;
          if (bank_en !== bank_en_prev)
            fail("bank switch opened on a change within its bank");
        end else begin
          other_bank_switches++;
          if (bank_en !== 2'b00)
            fail("bank switch kept on a change to the other bank");
        end
      end

      // enable order: the channel is closed a cycle before power-up
      if (pd_prev && !pd) begin
        enables++;
        if (ch_en_prev == 0 || ch_en != ch_en_prev)
          fail("power-up without a channel closed the cycle before");
        if (bank_en != bank_en_prev)
          fail("bank switch moved at power-up");
      end

      // disable order: power-down first, channel open one cycle later
      if (ch_en_prev != 0 && ch_en == 0 && !en_edge && !pd_prev)
        fail("channel opened before power-down");
      if (!pd_prev && pd && ch_en != 0 && ch_en != ch_en_prev)
        fail("channel changed at power-down");
      if (!pd_prev && pd && ch_en != 0 && bank_en != bank_en_prev)
        fail("bank switch moved at power-down with the channel still closed");

      // ready count
      if (!ready_prev && ready) begin
        ready_rises++;
        if (powered_run < READY_CYCLES)
          fail($sformatf("ready rose %0d cycles after power-up", powered_run));
      end
      if (ch_en_prev != 0 && ch_en == 0 && !pd)
        switches++;

      // boost: BOOST_CYCLES cycles from each power-up
      if (pd_prev && !pd) begin
        if (boost_prev) boost_restarts++;
        powerup_age = 0;
      end else if (powerup_age < 1000) begin
        powerup_age++;
      end
      if (!boost_prev && boost) boosts++;

      // trim register: a trim_load always wins; otherwise only the one fuse read moves it
      if (trim_valid_prev && !trim_valid)       fail("trim_valid fell");
      if (trim_override_prev && !trim_override) fail("trim_override fell");
      if (fuse_error_prev && !fuse_error)       fail("fuse_error fell");
      if (trim_load_edge) begin
        if (trim !== trim_code_edge || !trim_valid || !trim_override)
          fail("trim_load not taken");
        if (fuse_error !== fuse_error_prev)
          fail("fuse_error moved on a trim_load");
      end else if ((&fuse_edges[FUSE_READ_EDGE-1:FUSE_SYNC_FLOPS]) && !trim_valid_prev && !fuse_error_prev) begin
        if (^fuse_word_edge) begin
          good_reads++;
          if (trim !== fuse_word_edge[4:0] || !trim_valid || trim_override || fuse_error)
            fail("odd-parity fuse word not taken");
        end else begin
          bad_reads++;
          if (trim !== 5'd16 || trim_valid || trim_override || !fuse_error)
            fail("even-parity fuse word not refused");
        end
      end else if (trim !== trim_prev || trim_valid !== trim_valid_prev ||
                   trim_override !== trim_override_prev || fuse_error !== fuse_error_prev) begin
        fail("trim register moved with no trim_load and no fuse read due");
      end
    end else begin
      powerup_age = 1000;
    end
    if (boost !== (powerup_age < boost_cycles))
      fail($sformatf("boost is not high for the first %0d cycles after power-up", boost_cycles));

    if (ch_en != 0) had_channel = 1;
    if (bank_en != 0) last_bank = bank_en[1] ? 1 : 0;
    none_run        = (ch_en == 0) ? none_run + 1 : 0;
    neither_run     = (bank_en == 0) ? neither_run + 1 : 0;
    powered_run     = pd ? 0 : powered_run + 1;
    ch_en_prev      = ch_en;
    bank_en_prev    = bank_en;
    pd_prev         = pd;
    ready_prev      = ready;
    boost_prev      = boost;
    trim_prev          = trim;
    trim_valid_prev    = trim_valid;
    trim_override_prev = trim_override;
    fuse_error_prev    = fuse_error;
    // the first check after a reset follows the first edge after it, and reset opened every switch
    if (!history) begin
      history     = 1;
      had_channel = 1;
      none_run    = (ch_en == 0) ? 1 : 0;
      neither_run = (bank_en == 0) ? 1 : 0;
      last_bank   = (bank_en == 0) ? -1 : (bank_en[1] ? 1 : 0);
    end
  endtask

endmodule

module tb_babt_seq;
  import tb_babt_seq_phases::*;

  localparam int CYCLES     = 60000;
  localparam int FAST_READY = 6;

  logic       clk = 1'b0;
  logic       rst_n;          // X until the power-on reset below
  logic       en = 1'b0;
  logic [3:0] sel = 4'd0;
  logic [4:0] trim_code = 5'd0;
  logic       trim_load = 1'b0;
  logic [5:0] fuse_word = 6'd0;
  logic       fuse_valid = 1'b0;

  always #10 clk = ~clk;   // 50 MHz

  // default parameters; a short count with a one-cycle dead time and a boost that outlasts the
  // shortest time between two power-ups; a short count with a three-cycle dead time and a
  // one-cycle boost
  logic [15:0] ch_en_a, ch_en_b, ch_en_c;
  logic [1:0]  bank_en_a, bank_en_b, bank_en_c;
  logic        pd_a, pd_b, pd_c, oe_a, oe_b, oe_c, boost_a, boost_b, boost_c, ready_a, ready_b, ready_c;
  logic [4:0]  trim_a, trim_b, trim_c;
  logic        trim_valid_a, trim_valid_b, trim_valid_c;
  logic        trim_override_a, trim_override_b, trim_override_c;
  logic        fuse_error_a, fuse_error_b, fuse_error_c;

  babt_seq dut_default (
    .clk, .rst_n, .en, .sel, .trim_code, .trim_load, .fuse_word, .fuse_valid,
    .ch_en(ch_en_a), .bank_en(bank_en_a), .pd(pd_a), .oe(oe_a), .boost(boost_a), .trim(trim_a),
    .trim_valid(trim_valid_a), .trim_override(trim_override_a), .fuse_error(fuse_error_a), .ready(ready_a)
  );

  babt_seq #(.READY_CYCLES(FAST_READY), .GAP_CYCLES(1), .BOOST_CYCLES(5)) dut_fast (
    .clk, .rst_n, .en, .sel, .trim_code, .trim_load, .fuse_word, .fuse_valid,
    .ch_en(ch_en_b), .bank_en(bank_en_b), .pd(pd_b), .oe(oe_b), .boost(boost_b), .trim(trim_b),
    .trim_valid(trim_valid_b), .trim_override(trim_override_b), .fuse_error(fuse_error_b), .ready(ready_b)
  );

  babt_seq #(.READY_CYCLES(FAST_READY), .GAP_CYCLES(3), .BOOST_CYCLES(1)) dut_wide_gap (
    .clk, .rst_n, .en, .sel, .trim_code, .trim_load, .fuse_word, .fuse_valid,
    .ch_en(ch_en_c), .bank_en(bank_en_c), .pd(pd_c), .oe(oe_c), .boost(boost_c), .trim(trim_c),
    .trim_valid(trim_valid_c), .trim_override(trim_override_c), .fuse_error(fuse_error_c), .ready(ready_c)
  );

  babt_seq_checker check_default (
    .boost_cycles(dut_default.BOOST_CYCLES), .clk, .rst_n, .en, .sel, .trim_code, .trim_load, .fuse_word, .fuse_valid,
    .ch_en(ch_en_a), .bank_en(bank_en_a), .pd(pd_a), .oe(oe_a), .boost(boost_a), .trim(trim_a),
    .trim_valid(trim_valid_a), .trim_override(trim_override_a), .fuse_error(fuse_error_a), .ready(ready_a)
  );

  babt_seq_checker #(.READY_CYCLES(FAST_READY), .GAP_CYCLES(1)) check_fast (
    .boost_cycles(dut_fast.BOOST_CYCLES), .clk, .rst_n, .en, .sel, .trim_code, .trim_load, .fuse_word, .fuse_valid,
    .ch_en(ch_en_b), .bank_en(bank_en_b), .pd(pd_b), .oe(oe_b), .boost(boost_b), .trim(trim_b),
    .trim_valid(trim_valid_b), .trim_override(trim_override_b), .fuse_error(fuse_error_b), .ready(ready_b)
  );

  babt_seq_checker #(.READY_CYCLES(FAST_READY), .GAP_CYCLES(3)) check_wide_gap (
    .boost_cycles(dut_wide_gap.BOOST_CYCLES), .clk, .rst_n, .en, .sel, .trim_code, .trim_load, .fuse_word, .fuse_valid,
    .ch_en(ch_en_c), .bank_en(bank_en_c), .pd(pd_c), .oe(oe_c), .boost(boost_c), .trim(trim_c),
    .trim_valid(trim_valid_c), .trim_override(trim_override_c), .fuse_error(fuse_error_c), .ready(ready_c)
  );

  integer seed = 32'h0BAB7;
  int en_hold, sel_hold, fuse_wait;
  int failures, unknown_outputs;

  // failures and coverage of the directed cases
  int directed_failures = 0;
  int late_reads = 0;        // cycles with ready high and code 16 before a late fuse word
  int no_word_cycles = 0;    // cycles checked with no fuse word at all
  int torn_words = 0;
  int refused_words = 0;
  int taken_words = 0;
  int resets_before_other_bank = 0;
  int glitches = 0;          // fuse_valid pulses too short to read
  int shortest_reads = 0;    // fuse_valid pulses just long enough to read
  int moved_words = 0;
  seq_phase_t  seq_named;
  trim_phase_t trim_named;

  function automatic int pick(int span);
    return $unsigned($random(seed)) % span;
  endfunction

  function automatic void directed_fail(string what);
    directed_failures++;
    if (directed_failures <= 20)
      $display("%0t directed: %s (trim=%0d/%0d/%0d valid=%b%b%b override=%b%b%b error=%b%b%b)", $time, what,
               trim_a, trim_b, trim_c, trim_valid_a, trim_valid_b, trim_valid_c,
               trim_override_a, trim_override_b, trim_override_c, fuse_error_a, fuse_error_b, fuse_error_c);
  endfunction

  // The trim register of every instance against the value that a directed case expects
  task automatic expect_trim(logic [4:0] code, logic valid, logic override, logic error, string what);
    if ({trim_a, trim_valid_a, trim_override_a, fuse_error_a} !== {code, valid, override, error} ||
        {trim_b, trim_valid_b, trim_override_b, fuse_error_b} !== {code, valid, override, error} ||
        {trim_c, trim_valid_c, trim_override_c, fuse_error_c} !== {code, valid, override, error})
      directed_fail($sformatf("%s: expected trim %0d, valid %b, override %b, error %b", what, code, valid, override, error));
  endtask

  task automatic check_all_reset();
    check_default.check_reset();
    check_fast.check_reset();
    check_wide_gap.check_reset();
  endtask

  task automatic hold_reset(int cycles);
    repeat (cycles) begin
      @(negedge clk);
      check_all_reset();
    end
  endtask

  // One clock cycle: wait for the falling edge and check every instance
  task automatic step(int cycles);
    repeat (cycles) begin
      @(negedge clk);
      check_default.check_cycle();
      check_fast.check_cycle();
      check_wide_gap.check_cycle();
    end
  endtask

  // Asynchronous reset in mid-cycle, called just after a falling edge
  task automatic pulse_reset(int cycles);
    check_default.note_reset();
    check_fast.note_reset();
    check_wide_gap.note_reset();
    #4 rst_n = 1'b0;
    #1;
    check_all_reset();
    hold_reset(cycles);
    #3 rst_n = 1'b1;
  endtask

  // A new fuse word, and when its fuse_valid rises, for the random run after each reset
  task automatic arm_fuse();
    fuse_valid = 1'b0;
    fuse_word  = pick(64);
    case (pick(4))
      0:       fuse_wait = -1;   // no fuse word in this stretch
      1:       fuse_wait = pick(4);
      2:       fuse_wait = pick(300);
      default: fuse_wait = pick(3000);
    endcase
  endtask

  // A directed case starts from reset with en low and no trim_load; the fuse inputs stay as set
  task automatic restart();
    en        = 1'b0;
    trim_load = 1'b0;
    step(1);
    pulse_reset(2);
    step(1);
  endtask

  function automatic logic [4:0] code_of(logic [5:0] word);
    return (^word) ? word[4:0] : 5'd16;
  endfunction

  // Channel reads across both banks, sel moved every 60 cycles
  task automatic read_channels(int cycles, logic [4:0] code, logic valid, string what);
    en = 1'b1;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      step(1);
      expect_trim(code, valid, 1'b0, 1'b0, what);
      if (cycle % 60 == 59)
        sel = sel + 4'd5;
    end
  endtask

  // DIRECTED CASES

  // Switches within and across the banks, sel moved during a dead time, en falling in one
  task automatic bank_walk();
    sel = 4'd1;
    restart();
    en = 1'b1;
    step(20);
    sel = 4'd6;  step(20);               // within bank A
    sel = 4'd12; step(20);               // bank A to bank B
    sel = 4'd9;  step(20);               // within bank B
    sel = 4'd3;  step(20);               // bank B to bank A
    sel = 4'd5;  step(1);                // within bank A, then sel leaves the bank in the dead time
    sel = 4'd13; step(20);
    sel = 4'd2;  step(1);                // to bank A, then sel comes back to bank B in the dead time
    sel = 4'd10; step(20);
    sel = 4'd11; step(1);                // within bank B, and en falls in the dead time
    en = 1'b0;   step(20);
    en = 1'b1;   step(20);
    sel = 4'd4;  step(1);                // to bank A, and en falls in the dead time
    en = 1'b0;   sel = 4'd7; step(1);
    en = 1'b1;   step(20);
    sel = 4'd5;  step(1);                // within bank A, then en falls for one edge as sel moves to bank B
    en = 1'b0;   sel = 4'd14; step(1);
    en = 1'b1;   step(20);
    en = 1'b0;   step(1);                // en falls and rises again during the release
    en = 1'b1;   step(20);
    en = 1'b0;   step(20);               // en for two edges, low for one: power-up again soon after
    en = 1'b1;   step(2);
    en = 1'b0;   step(1);
    en = 1'b1;   step(20);
  endtask

  // fuse_valid rises 20 us after reset, with reads at code 16 before it
  task automatic late_fuse();
    fuse_valid = 1'b0;
    fuse_word  = 6'h29;                  // code 9, odd parity
    sel = 4'd0;
    restart();
    en = 1'b1;
    for (int cycle = 0; cycle < 1000; cycle++) begin
      step(1);
      expect_trim(5'd16, 1'b0, 1'b0, 1'b0, "before a late fuse word");
      if (ready_a && trim_a == 5'd16 && !trim_valid_a) late_reads++;
      if (cycle % 60 == 59)
        sel = sel + 4'd5;
    end
    fuse_valid = 1'b1;
    step(FUSE_READ_EDGE);
    expect_trim(5'd9, 1'b1, 1'b0, 1'b0, "after a late fuse word");
    read_channels(100, 5'd9, 1'b1, "reads after a late fuse word");
    // a later word and a second rise of fuse_valid are ignored
    fuse_word  = 6'h3E;
    fuse_valid = 1'b0;
    step(4);
    fuse_valid = 1'b1;
    read_channels(20, 5'd9, 1'b1, "second fuse word after the read");
  endtask

  // fuse_valid never rises, while the word moves
  task automatic no_fuse();
    fuse_valid = 1'b0;
    fuse_word  = 6'h19;
    restart();
    en = 1'b1;
    for (int cycle = 0; cycle < 2000; cycle++) begin
      step(1);
      expect_trim(5'd16, 1'b0, 1'b0, 1'b0, "with no fuse word");
      no_word_cycles++;
      if (cycle % 37 == 36) fuse_word = pick(64);
      if (cycle % 60 == 59) sel = sel + 4'd3;
    end
  endtask

  // The word changes close to the rise of fuse_valid; the register takes the settled word
  task automatic torn_word(int how, logic [5:0] old_word, logic [5:0] new_word);
    fuse_valid = 1'b0;
    fuse_word  = old_word;
    restart();
    step(3);
    case (how)
      0: begin                           // word and level change together on a rising edge
        @(posedge clk);
        fuse_word  <= new_word;
        fuse_valid <= 1'b1;
        step(1);
      end
      1: begin                           // word one cycle before the level
        fuse_word = new_word;
        step(1);
        fuse_valid = 1'b1;
      end
      2: begin                           // level 1 ns before a rising edge, word 1 ns after it
        #9 fuse_valid = 1'b1;
        #2 fuse_word = new_word;
      end
      default: begin                     // word and level together in mid-cycle
        fuse_word  = new_word;
        fuse_valid = 1'b1;
      end
    endcase
    step(FUSE_READ_EDGE + 1);
    expect_trim(code_of(new_word), ^new_word, 1'b0, !(^new_word), $sformatf("torn word %0d", how));
    torn_words++;
  endtask

  // One word read after reset; a later word and a second rise of fuse_valid change nothing
  task automatic one_word(logic [5:0] word);
    fuse_valid = 1'b0;
    fuse_word  = word;
    restart();
    fuse_valid = 1'b1;
    step(FUSE_READ_EDGE);
    expect_trim(code_of(word), ^word, 1'b0, !(^word), $sformatf("fuse word %h", word));
    if (^word) taken_words++; else refused_words++;
    fuse_word  = ~word;
    fuse_valid = 1'b0;
    step(3);
    fuse_valid = 1'b1;
    step(FUSE_READ_EDGE + 2);
    expect_trim(code_of(word), ^word, 1'b0, !(^word), $sformatf("fuse word %h, then another", word));
  endtask

  // trim_load before the fuse word arrives: the word is then ignored, even with bad parity
  task automatic load_before(logic [5:0] word);
    fuse_valid = 1'b0;
    fuse_word  = word;
    restart();
    step(2);
    trim_code = 5'd3;
    trim_load = 1'b1;
    step(1);
    trim_load = 1'b0;
    trim_code = 5'd27;
    expect_trim(5'd3, 1'b1, 1'b1, 1'b0, "trim_load before the fuse word");
    fuse_valid = 1'b1;
    step(FUSE_READ_EDGE + 2);
    expect_trim(5'd3, 1'b1, 1'b1, 1'b0, "fuse word after a trim_load");
  endtask

  // trim_load after the fuse read: the load wins, and fuse_error keeps its value as the record of a
  // refused word until reset, beside trim_override and the loaded code
  task automatic load_after(logic [5:0] word);
    fuse_valid = 1'b0;
    fuse_word  = word;
    restart();
    fuse_valid = 1'b1;
    step(FUSE_READ_EDGE);
    expect_trim(code_of(word), ^word, 1'b0, !(^word), "fuse word before a trim_load");
    trim_code = 5'd7;
    trim_load = 1'b1;
    step(1);
    trim_load = 1'b0;
    expect_trim(5'd7, 1'b1, 1'b1, !(^word), "trim_load after the fuse word");
    step(5);
    trim_code = 5'd12;
    trim_load = 1'b1;
    step(1);
    trim_load = 1'b0;
    expect_trim(5'd12, 1'b1, 1'b1, !(^word), "second trim_load");
    fuse_valid = 1'b0;
    step(3);
    fuse_valid = 1'b1;
    step(FUSE_READ_EDGE + 2);
    expect_trim(5'd12, 1'b1, 1'b1, !(^word), "fuse_valid again after the trim_load");
  endtask

  // trim_load one edge before the fuse read (offset -1), on it (0) or one edge after it (1)
  task automatic load_at_read(int offset, logic [5:0] word);
    fuse_valid = 1'b0;
    fuse_word  = word;
    restart();
    step(2);
    fuse_valid = 1'b1;                   // read on edge FUSE_READ_EDGE from here
    step(FUSE_READ_EDGE - 1 + offset);
    trim_code = 5'd5;
    trim_load = 1'b1;
    step(1);
    trim_load = 1'b0;
    step(FUSE_READ_EDGE + 1);
    expect_trim(5'd5, 1'b1, 1'b1, (offset > 0) && !(^word),
                $sformatf("trim_load %0d edges from the fuse read", offset));
  endtask

  // Reset in one phase of the default instance's sequencer, with the trim register busy
  task automatic reset_in_seq(seq_phase_t target);
    seq_phase_t phase;
    fuse_valid = 1'b0;
    fuse_word  = 6'h19;
    sel = 4'd2;
    restart();
    fuse_valid = 1'b1;
    for (int cycle = 0; cycle < 60; cycle++) begin
      phase = check_default.model.seq_phase();
      if (phase == target && cycle >= 3) begin
        pulse_reset(2);
        step(4);
        return;
      end
      case (target)
        OFF_IDLE:             en = 1'b0;
        CLOSING, CLOSED:      en = (cycle >= 2);
        DEAD_BANK: begin
          en = 1'b1;
          if (phase == CLOSED) sel = sel ^ 4'd1;
        end
        DEAD_NONE: begin
          en = 1'b1;
          if (phase == CLOSED) sel = sel ^ 4'd8;
        end
        default:              en = (phase != CLOSED);   // OFF_DEAD and RELEASING follow a power-down
      endcase
      step(1);
    end
    directed_fail($sformatf("sequencer phase %s not reached", target.name()));
  endtask

  // Reset in one phase of the default instance's trim register, with the sequencer running
  task automatic reset_in_trim(trim_phase_t target);
    trim_phase_t phase;
    fuse_valid = 1'b0;
    fuse_word  = (target == FUSE_BAD || target == LOADED_BAD) ? 6'h00 : 6'h19;
    sel = 4'd12;
    restart();
    en = 1'b1;
    for (int cycle = 0; cycle < 60; cycle++) begin
      phase = check_default.model.trim_phase();
      if (phase == target && cycle >= 3) begin
        pulse_reset(2);
        step(4);
        return;
      end
      fuse_valid = (target != WAITING && target != LOADED && cycle >= 2);
      trim_code  = 5'd21;
      trim_load  = (target == LOADED && cycle >= 2) || (target == LOADED_BAD && phase == FUSE_BAD);
      step(1);
      trim_load = 1'b0;
    end
    directed_fail($sformatf("trim phase %s not reached", target.name()));
  endtask

  // RESET AND THE DEAD TIME

  // The first close after a reset on one instance, against its own dead time: at least GAP_CYCLES
  // periods after the release, on the edge GAP_CYCLES + 1 after it
  task automatic expect_after_reset(string name, realtime channel_after, realtime bank_after, int gap,
                                    logic [15:0] channels, logic [1:0] banks, logic [3:0] wanted, string what);
    if (channels !== (16'h0001 << wanted) || banks !== (2'b01 << wanted[3]))
      directed_fail($sformatf("%s, %s: channel %0d and its bank switch not closed", what, name, wanted));
    if (channel_after <= gap * CLOCK_PERIOD || channel_after > (gap + 1) * CLOCK_PERIOD)
      directed_fail($sformatf("%s, %s: first channel %.3f ns after the release", what, name, channel_after));
    if (bank_after <= gap * CLOCK_PERIOD || bank_after > (gap + 1) * CLOCK_PERIOD)
      directed_fail($sformatf("%s, %s: first bank switch %.3f ns after the release", what, name, bank_after));
  endtask

  // Reset in one phase of the default instance with en already asking for a channel of the other
  // bank. Pulse 0 is 1 ns long and ends 2 ns before a rising edge, pulse 1 is 1 ns long just after
  // a falling edge, and pulse 2 is held over two rising edges.
  task automatic reset_other_bank(seq_phase_t target, bit in_boost, logic [3:0] first, int pulse);
    seq_phase_t phase;
    logic [3:0] other;
    bit         was_closed;
    string      what;
    other = first[3] ? 4'd4 : 4'd9;
    what  = $sformatf("reset in %s%s on channel %0d, pulse %0d", target.name(), in_boost ? " during boost" : "",
                      first, pulse);
    fuse_valid = 1'b0;
    sel        = first;
    was_closed = 0;
    restart();
    for (int cycle = 0; cycle < 3000; cycle++) begin
      phase = check_default.model.seq_phase();
      if (phase == CLOSED) was_closed = 1;
      if (phase == target && cycle >= 3 && (target != CLOSED || check_default.model_boost === in_boost)) begin
        sel = other;
        en  = 1'b1;
        if (pulse == 2) begin
          pulse_reset(2);
        end else begin
          check_default.note_reset();
          check_fast.note_reset();
          check_wide_gap.note_reset();
          #(pulse == 0 ? 7.0 : 1.0) rst_n = 1'b0;
          #0.5 check_all_reset();
          #0.5 rst_n = 1'b1;
        end
        step(6);
        expect_after_reset("default", check_default.channel_after_reset, check_default.bank_after_reset, 2,
                           ch_en_a, bank_en_a, other, what);
        expect_after_reset("one-cycle gap", check_fast.channel_after_reset, check_fast.bank_after_reset, 1,
                           ch_en_b, bank_en_b, other, what);
        expect_after_reset("three-cycle gap", check_wide_gap.channel_after_reset, check_wide_gap.bank_after_reset, 3,
                           ch_en_c, bank_en_c, other, what);
        resets_before_other_bank++;
        return;
      end
      case (target)
        CLOSING:            en = (cycle >= 2);
        CLOSED:             en = 1'b1;
        DEAD_BANK: begin
          en = 1'b1;
          if (phase == CLOSED) sel = first ^ 4'd1;
        end
        DEAD_NONE: begin
          en = 1'b1;
          if (phase == CLOSED) sel = first ^ 4'd8;
        end
        default:            en = !was_closed;    // OFF_IDLE, OFF_DEAD and RELEASING follow a power-down
      endcase
      step(1);
    end
    directed_fail($sformatf("%s: phase not reached", what));
  endtask

  // FUSE_VALID GLITCHES AND MOVING WORDS

  // fuse_valid high for too few edges, once or twice with one low edge between, with one word while
  // it is high and another after it falls; then the good word (code 9) some quiet cycles later is
  // taken on edge FUSE_READ_EDGE of its own level
  task automatic fuse_glitch(int edges, int repeats, int quiet, logic [5:0] during, logic [5:0] after);
    string what;
    what = $sformatf("fuse_valid high for %0d edges, %0d times, word %h then %h", edges, repeats, during, after);
    fuse_valid = 1'b0;
    fuse_word  = during;
    sel = 4'd3;
    restart();
    en = 1'b1;
    step(3);
    for (int pulse = 0; pulse < repeats; pulse++) begin
      fuse_word  = during;
      fuse_valid = 1'b1;
      step(edges);
      fuse_valid = 1'b0;
      fuse_word  = after;
      step(1);
      expect_trim(5'd16, 1'b0, 1'b0, 1'b0, what);
    end
    for (int cycle = 1; cycle < quiet; cycle++) begin
      step(1);
      expect_trim(5'd16, 1'b0, 1'b0, 1'b0, what);
    end
    fuse_word  = 6'h29;
    fuse_valid = 1'b1;
    for (int cycle = 1; cycle < FUSE_READ_EDGE; cycle++) begin
      step(1);
      expect_trim(5'd16, 1'b0, 1'b0, 1'b0, $sformatf("%s, good word before its read", what));
    end
    step(1);
    expect_trim(5'd9, 1'b1, 1'b0, 1'b0, $sformatf("%s, good word on edge %0d", what, FUSE_READ_EDGE));
    step(20);
    expect_trim(5'd9, 1'b1, 1'b0, 1'b0, $sformatf("%s, good word kept", what));
    glitches++;
  endtask

  // fuse_valid high for exactly FUSE_HIGH_EDGES edges is a read, still taken on edge FUSE_READ_EDGE
  task automatic fuse_shortest_read(logic [5:0] word);
    fuse_valid = 1'b0;
    fuse_word  = word;
    restart();
    step(2);
    fuse_valid = 1'b1;
    step(FUSE_HIGH_EDGES);
    fuse_valid = 1'b0;
    step(FUSE_READ_EDGE - FUSE_HIGH_EDGES - 1);
    expect_trim(5'd16, 1'b0, 1'b0, 1'b0, $sformatf("shortest fuse_valid, word %h, before its read", word));
    step(1);
    expect_trim(code_of(word), ^word, 1'b0, !(^word), $sformatf("shortest fuse_valid, word %h", word));
    step(10);
    expect_trim(code_of(word), ^word, 1'b0, !(^word), $sformatf("shortest fuse_valid, word %h, kept", word));
    shortest_reads++;
  endtask

  // The word changes between edges changed_after and changed_after + 1 while fuse_valid stays high:
  // the word present on edge FUSE_READ_EDGE is taken, and a later change is ignored until reset
  task automatic word_moves(int changed_after, logic [5:0] old_word, logic [5:0] new_word);
    logic [5:0] taken;
    taken = (changed_after < FUSE_READ_EDGE) ? new_word : old_word;
    fuse_valid = 1'b0;
    fuse_word  = old_word;
    restart();
    step(2);
    fuse_valid = 1'b1;
    step(changed_after);
    fuse_word = new_word;
    step(FUSE_READ_EDGE + 4 - changed_after);
    expect_trim(code_of(taken), ^taken, 1'b0, !(^taken),
                $sformatf("word %h moved to %h after edge %0d", old_word, new_word, changed_after));
    moved_words++;
  endtask

  initial begin
    // power-on reset with inputs already active
    en = 1'b1;
    sel = 4'd13;
    trim_code = 5'h15;
    fuse_word = 6'h2A;
    fuse_valid = 1'b1;
    #1 rst_n = 1'b0;
    #2;
    check_all_reset();
    hold_reset(4);
    #3 rst_n = 1'b1;

    // RANDOM RUN
    en_hold  = 0;
    sel_hold = 0;
    fuse_wait = 5;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      step(1);

      // en held for long stretches so that the 250-cycle count completes
      if (en_hold == 0) begin
        en = ~en;
        case (pick(4))
          0:       en_hold = 1 + pick(4);
          1:       en_hold = 1 + pick(20);
          default: en_hold = 1 + pick(700);
        endcase
      end else begin
        en_hold--;
      end

      // half of the moves stay within the bank
      if (sel_hold == 0) begin
        sel = pick(2) ? {sel[3], 3'(pick(8))} : 4'(pick(16));
        case (pick(3))
          0:       sel_hold = pick(4);
          1:       sel_hold = pick(40);
          default: sel_hold = pick(400);
        endcase
      end else begin
        sel_hold--;
      end
      trim_code = pick(32);
      trim_load = (pick(2500) == 0);

      // the fuse word arrives after a random wait or never; the word and the level move later
      if (fuse_wait > 0) begin
        fuse_wait--;
      end else if (fuse_wait == 0) begin
        fuse_valid = 1'b1;
        fuse_wait  = -1;
      end
      if (pick(300) == 0) fuse_word = pick(64);
      if (pick(1500) == 0) fuse_valid = ~fuse_valid;

      // asynchronous reset in mid-cycle, now and then
      if (pick(2000) == 0) begin
        pulse_reset(2 + pick(3));
        arm_fuse();
      end
    end

    // DIRECTED CASES
    trim_load = 1'b0;
    bank_walk();
    late_fuse();
    no_fuse();
    for (int how = 0; how < 4; how++) begin
      torn_word(how, 6'h29, 6'h32);      // code 9 to code 18
      torn_word(how, 6'h00, 6'h29);      // blank word to code 9
      torn_word(how, 6'h29, 6'h33);      // code 9 to a word of even parity
    end
    one_word(6'h00);                     // blank
    one_word(6'h3F);                     // all ones
    one_word(6'h33);
    one_word(6'h0F);
    one_word(6'h30);
    one_word(6'h21);
    one_word(6'h20);                     // code 0, parity bit alone
    one_word(6'h01);
    one_word(6'h3E);
    one_word(6'h1F);
    one_word(6'h10);
    load_before(6'h19);
    load_before(6'h00);
    load_after(6'h19);
    load_after(6'h00);
    for (int offset = -1; offset <= 1; offset++) begin
      load_at_read(offset, 6'h19);
      load_at_read(offset, 6'h00);
    end
    for (int phase = 0; phase < SEQ_PHASES; phase++)
      reset_in_seq(seq_phase_t'(phase));
    for (int phase = 0; phase < TRIM_PHASES; phase++)
      reset_in_trim(trim_phase_t'(phase));
    for (int pulse = 0; pulse < 3; pulse++) begin
      for (int phase = 0; phase < SEQ_PHASES; phase++) begin
        reset_other_bank(seq_phase_t'(phase), 1'b0, 4'd1, pulse);
        reset_other_bank(seq_phase_t'(phase), 1'b0, 4'd13, pulse);
      end
      reset_other_bank(CLOSED, 1'b1, 4'd1, pulse);
      reset_other_bank(CLOSED, 1'b1, 4'd13, pulse);
    end
    for (int edges = 1; edges < FUSE_HIGH_EDGES; edges++) begin
      fuse_glitch(edges, 1, FUSE_READ_EDGE + 6, 6'h00, 6'h00);     // blank word, would be refused
      fuse_glitch(edges, 1, FUSE_READ_EDGE + 6, 6'h3E, 6'h3E);     // code 30, would be taken
      fuse_glitch(edges, 1, FUSE_READ_EDGE + 6, 6'h3E, 6'h00);     // word moves after fuse_valid falls
      fuse_glitch(edges, 1, 4, 6'h00, 6'h00);                      // good word 80 ns after the glitch
      fuse_glitch(edges, 2, FUSE_READ_EDGE + 6, 6'h00, 6'h3E);     // two glitches one edge apart
    end
    fuse_shortest_read(6'h29);
    fuse_shortest_read(6'h00);
    for (int changed_after = 1; changed_after <= FUSE_READ_EDGE + 2; changed_after++) begin
      word_moves(changed_after, 6'h29, 6'h32);      // code 9 to code 18
      word_moves(changed_after, 6'h00, 6'h29);      // blank word to code 9
      word_moves(changed_after, 6'h29, 6'h33);      // code 9 to a word of even parity
    end

    // coverage of the sequences, counted as failures when missing
    if (check_default.ready_rises < 3)  check_default.fail("default count: too few ready rises");
    if (check_fast.ready_rises < 50)    check_fast.fail("short count: too few ready rises");
    if (check_fast.switches < 50)       check_fast.fail("too few channel switches");
    if (check_fast.enables < 50)        check_fast.fail("too few power-ups");
    if (check_fast.checked < CYCLES / 2) check_fast.fail("too few checked cycles");
    if (check_fast.same_bank_switches < 20)  check_fast.fail("too few switches within a bank");
    if (check_fast.other_bank_switches < 20) check_fast.fail("too few switches to the other bank");
    if (check_default.model.bank_redirects < 2) check_default.fail("too few dead times left for the other bank");
    if (check_default.model.bank_drops < 2)     check_default.fail("too few dead times ended by en");
    if (check_default.boosts < 50)       check_default.fail("too few boosts");
    if (check_fast.boost_restarts < 1)   check_fast.fail("no power-up during a boost");
    if (check_default.good_reads < 20)   check_default.fail("too few fuse words taken");
    if (check_default.bad_reads < 10)    check_default.fail("too few fuse words refused");
    if (check_default.model.loads_before_read < 3) check_default.fail("too few trim_loads before a fuse read");
    if (check_default.model.loads_after_read < 3)  check_default.fail("too few trim_loads after a fuse read");
    if (check_default.model.loads_at_read < 2)     check_default.fail("too few trim_loads on the edge of a fuse read");
    if (check_default.model.ignored_rises < 5)     check_default.fail("too few fuse_valid rises ignored");
    if (late_reads < 500)      check_default.fail("too few reads before a late fuse word");
    if (no_word_cycles < 2000) check_default.fail("too few cycles with no fuse word");
    if (torn_words < 12)       check_default.fail("too few torn words");
    if (refused_words < 6)     check_default.fail("too few words of even parity");
    if (taken_words < 5)       check_default.fail("too few words of odd parity");
    if (check_default.resets_in_boost < 1) check_default.fail("no reset during a boost");
    if (resets_before_other_bank < 3 * 2 * (SEQ_PHASES + 1))
      check_default.fail("too few resets before en on the other bank");
    if (glitches < 5 * (FUSE_HIGH_EDGES - 1)) check_default.fail("too few fuse_valid glitches");
    if (shortest_reads < 2)  check_default.fail("too few shortest fuse reads");
    if (moved_words < 3 * (FUSE_READ_EDGE + 2)) check_default.fail("too few words moved under fuse_valid");
    for (int phase = 0; phase < SEQ_PHASES; phase++) begin
      seq_named = seq_phase_t'(phase);
      if (check_default.resets_in_seq[phase] < 1)
        check_default.fail($sformatf("no reset in sequencer phase %s", seq_named.name()));
    end
    for (int phase = 0; phase < TRIM_PHASES; phase++) begin
      trim_named = trim_phase_t'(phase);
      if (check_default.resets_in_trim[phase] < 1)
        check_default.fail($sformatf("no reset in trim phase %s", trim_named.name()));
    end

    $display("coverage: %0d cycles checked, %0d power-ups, %0d switches, %0d and %0d ready rises",
             check_fast.checked, check_fast.enables, check_fast.switches,
             check_default.ready_rises, check_fast.ready_rises);
    $display("coverage of the banks: %0d switches within a bank, %0d to the other bank, %0d dead times left for the other bank, %0d ended by en, %0d boosts, %0d restarted",
             check_fast.same_bank_switches, check_fast.other_bank_switches, check_default.model.bank_redirects,
             check_default.model.bank_drops, check_default.boosts, check_fast.boost_restarts);
    $display("coverage of the trim register: %0d words taken, %0d refused, %0d loads before a read, %0d after, %0d on it, %0d rises ignored, %0d torn words, %0d late reads, %0d cycles with no word",
             check_default.good_reads, check_default.bad_reads, check_default.model.loads_before_read,
             check_default.model.loads_after_read, check_default.model.loads_at_read,
             check_default.model.ignored_rises, torn_words, late_reads, no_word_cycles);
    $display("coverage of resets: %0d %0d %0d %0d %0d %0d %0d in the sequencer phases, %0d %0d %0d %0d %0d %0d in the trim phases, %0d in a boost",
             check_default.resets_in_seq[0], check_default.resets_in_seq[1], check_default.resets_in_seq[2],
             check_default.resets_in_seq[3], check_default.resets_in_seq[4], check_default.resets_in_seq[5],
             check_default.resets_in_seq[6], check_default.resets_in_trim[0], check_default.resets_in_trim[1],
             check_default.resets_in_trim[2], check_default.resets_in_trim[3], check_default.resets_in_trim[4],
             check_default.resets_in_trim[5], check_default.resets_in_boost);
    $display("coverage of the dead time: %0d resets before en on the other bank, %0d closes timed, shortest gaps %.1f %.1f %.1f ns (channels) and %.1f %.1f %.1f ns (bank switches)",
             resets_before_other_bank, check_default.timed_closes + check_fast.timed_closes + check_wide_gap.timed_closes,
             check_default.shortest_channel_gap, check_fast.shortest_channel_gap, check_wide_gap.shortest_channel_gap,
             check_default.shortest_bank_gap, check_fast.shortest_bank_gap, check_wide_gap.shortest_bank_gap);
    $display("coverage of fuse_valid: %0d glitches read nothing, %0d shortest reads, %0d words moved under fuse_valid, read on edge %0d",
             glitches, shortest_reads, moved_words, FUSE_READ_EDGE);
    failures        = check_default.failures + check_fast.failures + check_wide_gap.failures + directed_failures;
    unknown_outputs = check_default.unknowns + check_fast.unknowns + check_wide_gap.unknowns;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
