// ports of bostra_ctrl and the device under test, shared by the logic testbenches
  logic clk;
  logic rst_n;
  logic en;
  logic [1:0] len;
  logic bit_in;

  logic [23:0] d;
  logic [23:0] v;
  logic [6:0] sel;
  logic swap;
  logic int_rst;
  logic chop;
  logic [10:0] code;
  logic done;

  bostra_ctrl #(.P(6)) dut (
    .clk, .rst_n, .en, .len, .bit_in,
    .d, .v, .sel, .swap, .int_rst, .chop, .code, .done
  );
