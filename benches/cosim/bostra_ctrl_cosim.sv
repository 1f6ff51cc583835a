`timescale 1ns / 1ns

// the icarus shim of d_cosim takes ports of at most 32 bits, so the outputs
// are split in three. all three stay within 17 to 32 bits, because vlnggen
// keeps declaration order only among ports of one verilator size class.
module bostra_ctrl_cosim (
  input  logic [5:0]  inputs,
  output logic [23:0] out_d,
  output logic [23:0] out_v,
  output logic [21:0] out_status
);

  bostra_ctrl #(.P(6)) ctrl (
    .clk     (inputs[5]),
    .rst_n   (inputs[4]),
    .en      (inputs[3]),
    .len     (inputs[2:1]),
    .bit_in  (inputs[0]),
    .d       (out_d),
    .v       (out_v),
    .sel     (out_status[21:15]),
    .swap    (out_status[14]),
    .int_rst (out_status[13]),
    .chop    (out_status[12]),
    .code    (out_status[11:1]),
    .done    (out_status[0])
  );

endmodule
