// Sequencer and macro of the test bus, joined as the die's netlist joins them.
`timescale 1ns/1ps

module babt_bus (
  inout  wire         vdd,
  inout  wire         vss,
  inout  wire         vccd,
  inout  wire         ibias,
  inout  wire  [15:0] ch,
  inout  wire         pad,
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [3:0]  sel,
  input  logic [4:0]  trim_code,
  input  logic        trim_load,
  input  logic [5:0]  fuse_word,
  input  logic        fuse_valid,
  output logic        trim_valid,
  output logic        trim_override,
  output logic        fuse_error,
  output logic        ready
);

  logic [15:0] ch_en;
  logic [1:0]  bank_en;
  logic        pd, oe, boost;
  logic [4:0]  trim;

  babt_seq sequencer (
    .clk, .rst_n, .en, .sel, .trim_code, .trim_load, .fuse_word, .fuse_valid,
    .ch_en, .bank_en, .pd, .oe, .boost, .trim, .trim_valid, .trim_override, .fuse_error, .ready
  );

  // ENABLES
  // The shifters take channel, bank and output enables active low, so that nothing closes while vccd is absent.
  wire [15:0] ch_en_n   = ~ch_en;
  wire [1:0]  bank_en_n = ~bank_en;
  wire        oe_n      = ~oe;

  babt_top macro (
    .vdd, .vss, .vccd, .ibias,
    .ch0 (ch[0]), .ch1 (ch[1]), .ch2 (ch[2]), .ch3 (ch[3]), .ch4 (ch[4]), .ch5 (ch[5]), .ch6 (ch[6]), .ch7 (ch[7]),
    .ch8 (ch[8]), .ch9 (ch[9]), .ch10 (ch[10]), .ch11 (ch[11]), .ch12 (ch[12]), .ch13 (ch[13]), .ch14 (ch[14]),
    .ch15 (ch[15]),
    .ch_en_n0 (ch_en_n[0]), .ch_en_n1 (ch_en_n[1]), .ch_en_n2 (ch_en_n[2]), .ch_en_n3 (ch_en_n[3]),
    .ch_en_n4 (ch_en_n[4]), .ch_en_n5 (ch_en_n[5]), .ch_en_n6 (ch_en_n[6]), .ch_en_n7 (ch_en_n[7]),
    .ch_en_n8 (ch_en_n[8]), .ch_en_n9 (ch_en_n[9]), .ch_en_n10 (ch_en_n[10]), .ch_en_n11 (ch_en_n[11]),
    .ch_en_n12 (ch_en_n[12]), .ch_en_n13 (ch_en_n[13]), .ch_en_n14 (ch_en_n[14]), .ch_en_n15 (ch_en_n[15]),
    .bank_en_n0 (bank_en_n[0]), .bank_en_n1 (bank_en_n[1]), .oe_n, .pd, .boost,
    .trim0 (trim[0]), .trim1 (trim[1]), .trim2 (trim[2]), .trim3 (trim[3]), .trim4 (trim[4]),
    .pad
  );

endmodule
