// One-vector wrapper of babt_seq for ngspice d_cosim.
`timescale 1ns/1ps

module babt_seq_cosim (
  input  logic [10:0] din,   // {trim_code[4:0], sel[2:0], en, rst_n, clk}
  output logic [15:0] dout   // {ready, trim[4:0], oe, pd, ch_en[7:0]}
);

  babt_seq sequencer (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .en        (din[2]),
    .sel       (din[5:3]),
    .trim_code (din[10:6]),
    .ch_en     (dout[7:0]),
    .pd        (dout[8]),
    .oe        (dout[9]),
    .trim      (dout[14:10]),
    .ready     (dout[15])
  );

endmodule
