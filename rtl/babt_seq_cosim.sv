// One-vector wrapper of babt_seq for ngspice d_cosim.
`timescale 1ns/1ps

module babt_seq_cosim (
  input  logic [19:0] din,   // {fuse_valid, fuse_word[5:0], trim_load, trim_code[4:0], sel[3:0], en, rst_n, clk}
  output logic [29:0] dout   // {fuse_error, trim_override, trim_valid, ready, boost, trim[4:0], oe, pd, bank_en[1:0], ch_en[15:0]}
);

  babt_seq sequencer (
    .clk           (din[0]),
    .rst_n         (din[1]),
    .en            (din[2]),
    .sel           (din[6:3]),
    .trim_code     (din[11:7]),
    .trim_load     (din[12]),
    .fuse_word     (din[18:13]),
    .fuse_valid    (din[19]),
    .ch_en         (dout[15:0]),
    .bank_en       (dout[17:16]),
    .pd            (dout[18]),
    .oe            (dout[19]),
    .boost         (dout[25]),
    .trim          (dout[24:20]),
    .trim_valid    (dout[27]),
    .trim_override (dout[28]),
    .fuse_error    (dout[29]),
    .ready         (dout[26])
  );

endmodule
