`timescale 1ns / 1ps

module bostra_loop_tb;

  localparam int LANES = 3;
  localparam int CODES = 4;
  localparam int IDLE_CYCLES = 3;

  // the wait and the cycle of the report
  localparam int MARGIN_CYCLES = 24;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic [1:0] len = '0;
  logic [LANES-1:0] reported;
  logic [CODES-1:0] selected = '1;
  real temperature [LANES] = '{30.0, 37.0, 44.0};
  int lengths [CODES] = '{256, 128, 16, 2048};
  real given;
  int conversions = 0;
  int count;

  // 8 kHz
  always #(125us / 2) clk = ~clk;

  // bostra_ctrl on the view, wired as in the whole-circuit harness
  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    logic clkd;
    logic bit_out;
    logic [23:0] d;
    logic [23:0] v;
    logic [6:0] sel;
    logic swap;
    logic int_rst;
    logic chop;
    logic [10:0] code;
    logic done;
    string bits;

    bostra_top top (
      .CLK(clk), .EN(en), .SEL(sel), .SWAP(swap), .RST(int_rst), .CHOP(chop), .D(d), .V(v),
      .TEMP(temperature[lane]), .BIT(bit_out), .CLKD(clkd)
    );

    bostra_ctrl #(.P(6)) ctrl (
      .clk(clkd), .rst_n(en), .en, .len, .bit_in(bit_out),
      .d, .v, .sel, .swap, .int_rst, .chop, .code, .done
    );

    // bit of each transfer, from cycle 0 on
    always @(posedge clk)
      if (en) begin
        if (int_rst) bits = "";
        bits = {bits, v[23:12] != '0 ? "1" : "0"};
      end

    // the last transfer comes at the rise of CLK after done, so the state is read at the next rise of CLKD
    always @(posedge done) begin
      @(posedge clkd);
      if (!reported[lane])
        $display("conversion %0d %h %0d %0d %h %0d %0s", lane, $realtobits(temperature[lane]), len, code,
                 $realtobits(top.state), bits.len(), bits);
      reported[lane] = 1'b1;
    end
  end

  // +temperature0= to +temperature2= and +codes= (a mask, len code 0 lowest) replace the defaults
  initial begin
    for (int lane = 0; lane < LANES; lane++)
      if ($value$plusargs($sformatf("temperature%0d=%%f", lane), given)) temperature[lane] = given;
    void'($value$plusargs("codes=%b", selected));

    for (int length_code = 0; length_code < CODES; length_code++) begin
      if (!selected[length_code]) continue;
      en = 1'b0;
      len = 2'(length_code);
      reported = '0;
      repeat (IDLE_CYCLES) @(posedge clk);
      en = 1'b1;

      for (count = 0; count < lengths[length_code] + MARGIN_CYCLES && reported != '1; count++) @(posedge clk);
      if (reported != '1) $fatal(1, "no done within %0d cycles at len %0d", count, length_code);
      conversions += LANES;
    end

    $display("conversions = %0d", conversions);
    $finish;
  end

endmodule
