`timescale 1ns / 1ns

module bostra_ctrl_reset_tb;

  localparam int HALF = 50;
  localparam int OUTPUTS = 8;

  `include "bostra_ctrl_dut.svh"

  string names [OUTPUTS] = '{"d", "v", "sel", "swap", "int_rst", "chop", "code", "done"};
  logic [OUTPUTS-1:0] unknown = '0;
  integer checks = 0;
  integer seed = 7;

  task automatic check();
    logic [OUTPUTS-1:0] now;
    now = {$isunknown(done), $isunknown(code), $isunknown(chop), $isunknown(int_rst),
           $isunknown(swap), $isunknown(sel), $isunknown(v), $isunknown(d)};
    for (int index = 0; index < OUTPUTS; index++)
      if (now[index] && !unknown[index])
        $display("unknown output: %0s at %0t ns", names[index], $time);
    unknown = unknown | now;
    checks = checks + 1;
  endtask

  task automatic half_cycles(input int count);
    repeat (count) begin
      #(HALF / 2);
      clk = ~clk;
      if ($isunknown(clk)) clk = 1'b0;
      #(HALF / 2);
      check();
    end
  endtask

  initial begin
    // rst_n falls with every other input unknown and the clock stopped
    #HALF;
    rst_n = 1'b0;
    #HALF;
    check();

    // clock running, en and the data inputs still unknown
    half_cycles(6);

    // release into the wait and two short conversions, then a low en
    en = 1'b1;
    len = 2'd2;
    bit_in = 1'b0;
    #HALF;
    check();
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 52; cycle++) begin
      bit_in = $random(seed);
      half_cycles(2);
    end
    en = 1'b0;
    #HALF;
    check();
    half_cycles(4);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
