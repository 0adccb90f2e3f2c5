// Self-checking testbench of babt_seq against a cycle model and the sequencing rules.
`timescale 1ns/1ps

// Cycle model of the sequencer, written from the rules rather than from the RTL states
module babt_seq_model #(
  parameter int READY_CYCLES = 250,
  parameter int GAP_CYCLES   = 2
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

  int closed;     // closed channel, -1 for none
  bit powered;
  bit closing;    // closed from power-down, amplifier starts on the next edge
  bit leaving;    // amplifier already off, channel opens on the next edge
  int quiet;      // whole cycles with no channel closed
  int up;         // cycles since power-up

  task automatic drive();
    ch_en = (closed < 0) ? 8'h00 : (8'h01 << closed);
    pd    = !powered;
    oe    = powered;
    ready = powered && (closed >= 0) && (up >= READY_CYCLES);
  endtask

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      closed  = -1;
      powered = 0;
      closing = 0;
      leaving = 0;
      quiet   = GAP_CYCLES;
      up      = 0;
      trim    = '0;
    end else begin
      int none_cycles;
      none_cycles = (closed < 0) ? quiet + 1 : 0;
      if (closed < 0 && quiet < 1000)
        quiet = none_cycles;

      if (!powered && closed < 0) begin
        if (en && none_cycles >= GAP_CYCLES) begin
          closed  = sel;
          closing = 1;
        end
      end else if (!powered) begin
        if (leaving || !en) begin
          closed = -1;
          quiet  = 0;
        end else begin
          powered = 1;
          up      = 0;
        end
        leaving = 0;
        closing = 0;
      end else if (closed >= 0) begin
        if (!en) begin
          powered = 0;
          leaving = 1;
        end else if (sel != closed) begin
          closed = -1;
          quiet  = 0;
          up++;
        end else begin
          up++;
        end
      end else begin
        if (!en) begin
          powered = 0;
        end else begin
          up++;
          if (none_cycles >= GAP_CYCLES)
            closed = sel;
        end
      end

      if (up > READY_CYCLES)
        up = READY_CYCLES;
      trim = trim_code;
    end
    drive();
  end

endmodule

// Rule checks and model comparison for one sequencer instance
module babt_seq_checker #(
  parameter int READY_CYCLES = 250,
  parameter int GAP_CYCLES   = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [2:0] sel,
  input  logic [4:0] trim_code,
  input  logic [7:0] ch_en,
  input  logic       pd,
  input  logic       oe,
  input  logic [4:0] trim,
  input  logic       ready
);

  logic [7:0] model_ch_en;
  logic       model_pd, model_oe, model_ready;
  logic [4:0] model_trim;

  babt_seq_model #(.READY_CYCLES(READY_CYCLES), .GAP_CYCLES(GAP_CYCLES)) model (
    .clk, .rst_n, .en, .sel, .trim_code,
    .ch_en(model_ch_en), .pd(model_pd), .oe(model_oe), .trim(model_trim), .ready(model_ready)
  );

  int failures;
  int unknowns;
  int checked;
  bit armed;          // a reset has been applied and released
  int ready_rises;
  int switches;
  int enables;

  // values sampled on the last clock edge
  logic       en_edge;
  logic [2:0] sel_edge;
  logic [4:0] trim_code_edge;
  always @(posedge clk) begin
    en_edge        <= en;
    sel_edge       <= sel;
    trim_code_edge <= trim_code;
  end

  // history of the previous checked cycle
  logic [7:0] ch_en_prev;
  logic       pd_prev, ready_prev;
  int         none_run;       // checked cycles in a row with no channel
  bit         had_channel;    // a channel closed since the last reset
  int         powered_run;    // checked cycles in a row with pd low
  bit         history;

  function automatic void fail(string what);
    failures++;
    if (failures <= 20)
      $display("%0t %m: %s (ch_en=%b pd=%b oe=%b ready=%b trim=%h)",
               $time, what, ch_en, pd, oe, ready, trim);
  endfunction

  initial begin
    failures = 0; unknowns = 0; checked = 0; armed = 0; history = 0;
    ready_rises = 0; switches = 0; enables = 0;
  end

  always @(posedge rst_n) armed = 1;
  always @(negedge rst_n) history = 0;

  // Called by the testbench while reset is held
  task automatic check_reset();
    if (ch_en !== 8'h00 || pd !== 1'b1 || oe !== 1'b0 || trim !== 5'd0 || ready !== 1'b0)
      fail("outputs not in the reset state");
  endtask

  // Called by the testbench between clock edges, reset released
  task automatic check_cycle();
    if (!armed)
      return;
    checked++;

    // unknown outputs
    if ($isunknown(ch_en)) unknowns++;
    if ($isunknown(pd))    unknowns++;
    if ($isunknown(oe))    unknowns++;
    if ($isunknown(trim))  unknowns++;
    if ($isunknown(ready)) unknowns++;

    // cycle model
    if (ch_en !== model_ch_en) fail($sformatf("ch_en differs from model %b", model_ch_en));
    if (pd !== model_pd)       fail("pd differs from model");
    if (oe !== model_oe)       fail("oe differs from model");
    if (trim !== model_trim)   fail("trim differs from model");
    if (ready !== model_ready) fail($sformatf("ready differs from model %b", model_ready));

    // rules that hold at every cycle
    if ($countones(ch_en) > 1) fail("two channels closed");
    if (oe !== !pd)            fail("oe is not the complement of pd");
    if (trim !== trim_code_edge) fail("trim does not follow trim_code");
    if (ready && pd)           fail("ready while powered down");
    if (ready && ch_en == 0)   fail("ready with no channel closed");
    if (ready && !en_edge)     fail("ready after en fell");

    if (history) begin
      // break-before-make
      if (ch_en_prev == 0 && ch_en != 0) begin
        if (had_channel && none_run < GAP_CYCLES)
          fail($sformatf("channel closed after %0d open cycles", none_run));
      end
      if (ch_en_prev != 0 && ch_en != 0 && ch_en != ch_en_prev)
        fail("channel changed with no open cycle");

      // enable order: the channel is closed a cycle before power-up
      if (pd_prev && !pd) begin
        enables++;
        if (ch_en_prev == 0 || ch_en != ch_en_prev)
          fail("power-up without a channel closed the cycle before");
      end

      // disable order: power-down first, channel open one cycle later
      if (ch_en_prev != 0 && ch_en == 0 && !en_edge && !pd_prev)
        fail("channel opened before power-down");
      if (!pd_prev && pd && ch_en != 0 && ch_en != ch_en_prev)
        fail("channel changed at power-down");

      // ready count
      if (!ready_prev && ready) begin
        ready_rises++;
        if (powered_run < READY_CYCLES)
          fail($sformatf("ready rose %0d cycles after power-up", powered_run));
      end
      if (ch_en_prev != 0 && ch_en == 0 && !pd)
        switches++;
    end

    if (ch_en != 0) had_channel = 1;
    none_run    = (ch_en == 0) ? none_run + 1 : 0;
    powered_run = pd ? 0 : powered_run + 1;
    ch_en_prev  = ch_en;
    pd_prev     = pd;
    ready_prev  = ready;
    if (!history) begin
      history     = 1;
      had_channel = (ch_en != 0);
      none_run    = (ch_en == 0) ? GAP_CYCLES : 0;
    end
  endtask

endmodule

module tb_babt_seq;

  localparam int CYCLES      = 60000;
  localparam int FAST_READY  = 6;

  logic       clk = 1'b0;
  logic       rst_n;          // X until the power-on reset below
  logic       en = 1'b0;
  logic [2:0] sel = 3'd0;
  logic [4:0] trim_code = 5'd0;

  always #10 clk = ~clk;   // 50 MHz

  // default count and a short count, same stimulus
  logic [7:0] ch_en_a, ch_en_b;
  logic       pd_a, pd_b, oe_a, oe_b, ready_a, ready_b;
  logic [4:0] trim_a, trim_b;

  babt_seq dut_default (
    .clk, .rst_n, .en, .sel, .trim_code,
    .ch_en(ch_en_a), .pd(pd_a), .oe(oe_a), .trim(trim_a), .ready(ready_a)
  );

  babt_seq #(.READY_CYCLES(FAST_READY)) dut_fast (
    .clk, .rst_n, .en, .sel, .trim_code,
    .ch_en(ch_en_b), .pd(pd_b), .oe(oe_b), .trim(trim_b), .ready(ready_b)
  );

  babt_seq_checker check_default (
    .clk, .rst_n, .en, .sel, .trim_code,
    .ch_en(ch_en_a), .pd(pd_a), .oe(oe_a), .trim(trim_a), .ready(ready_a)
  );

  babt_seq_checker #(.READY_CYCLES(FAST_READY)) check_fast (
    .clk, .rst_n, .en, .sel, .trim_code,
    .ch_en(ch_en_b), .pd(pd_b), .oe(oe_b), .trim(trim_b), .ready(ready_b)
  );

  integer seed = 32'h0BAB7;
  int en_hold, sel_hold;
  int failures, unknown_outputs;

  function automatic int pick(int span);
    return $unsigned($random(seed)) % span;
  endfunction

  task automatic hold_reset(int cycles);
    repeat (cycles) begin
      @(negedge clk);
      check_default.check_reset();
      check_fast.check_reset();
    end
  endtask

  initial begin
    // power-on reset with inputs already active
    en = 1'b1;
    sel = 3'd5;
    trim_code = 5'h15;
    #1 rst_n = 1'b0;
    #2;
    check_default.check_reset();
    check_fast.check_reset();
    hold_reset(4);
    #3 rst_n = 1'b1;

    en_hold  = 0;
    sel_hold = 0;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(negedge clk);
      check_default.check_cycle();
      check_fast.check_cycle();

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

      if (sel_hold == 0) begin
        sel = pick(8);
        case (pick(3))
          0:       sel_hold = pick(4);
          1:       sel_hold = pick(40);
          default: sel_hold = pick(400);
        endcase
      end else begin
        sel_hold--;
      end
      trim_code = pick(32);

      // asynchronous reset in mid-cycle, now and then
      if (pick(4000) == 0) begin
        #4 rst_n = 1'b0;
        #1;
        check_default.check_reset();
        check_fast.check_reset();
        hold_reset(2 + pick(3));
        #3 rst_n = 1'b1;
      end
    end

    // coverage of the sequences, counted as failures when missing
    if (check_default.ready_rises < 3)  check_default.fail("default count: too few ready rises");
    if (check_fast.ready_rises < 50)    check_fast.fail("short count: too few ready rises");
    if (check_fast.switches < 50)       check_fast.fail("too few channel switches");
    if (check_fast.enables < 50)        check_fast.fail("too few power-ups");
    if (check_fast.checked < CYCLES / 2) check_fast.fail("too few checked cycles");

    $display("coverage: %0d cycles checked, %0d power-ups, %0d switches, %0d and %0d ready rises",
             check_fast.checked, check_fast.enables, check_fast.switches,
             check_default.ready_rises, check_fast.ready_rises);
    failures        = check_default.failures + check_fast.failures;
    unknown_outputs = check_default.unknowns + check_fast.unknowns;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
