`timescale 1ns / 1ns

module bostra_ctrl_tb;

  localparam int STEP = 100;
  localparam int FIELDS = 13;

  // inputs start unknown, so the first row gives rst_n a falling edge
  `include "bostra_ctrl_dut.svh"

  string path;
  integer file;
  integer rows;
  integer row;
  integer failures;
  integer matched;
  logic [31:0] sum;
  logic [31:0] expected_sum;
  logic [8*256-1:0] line;
  logic [8*64-1:0] word;
  logic [8*64-1:0] extra;
  logic [31:0] field [FIELDS];

  task automatic refuse(input string reason);
    $display("vector error: %0s", reason);
    $fatal(1);
  endtask

  task automatic next_line();
    line = '0;
    if ($fgets(line, file) == 0) refuse($sformatf("%0s ends after %0d rows", path, row));
  endtask

  task automatic compare(input string name, input logic [23:0] actual, input logic [23:0] expected);
    if (actual !== expected) begin
      failures = failures + 1;
      $display("mismatch at row %0d, clk %b: %0s is %0h, expected %0h", row + 1, clk, name, actual, expected);
    end
  endtask

  initial begin
    if (!$value$plusargs("vectors=%s", path)) refuse("no +vectors= given");
    file = $fopen(path, "r");
    if (file == 0) refuse($sformatf("cannot open %0s", path));

    // header
    row = 0;
    next_line();
    if (line != "bostra_ctrl vectors 2\n") refuse($sformatf("%0s is not a vector file of bostra_ctrl", path));
    next_line();
    if ($sscanf(line, "rows %d %s", rows, extra) != 1 || rows <= 0) refuse("no row count");

    // drive, then compare in the middle of each step
    failures = 0;
    sum = '0;
    for (row = 0; row < rows; row = row + 1) begin
      next_line();
      matched = $sscanf(line, "%h %h %h %h %h %h %h %h %h %h %h %h %h %s",
                        field[0], field[1], field[2], field[3], field[4], field[5], field[6],
                        field[7], field[8], field[9], field[10], field[11], field[12], extra);
      if (matched != FIELDS) refuse($sformatf("row %0d is unreadable", row + 1));
      foreach (field[index]) begin
        if ($isunknown(field[index])) refuse($sformatf("row %0d holds an unknown value", row + 1));
        sum = sum * 32'd31 + field[index];
      end
      if (field[0] > 1 || field[1] > 1 || field[2] > 1 || field[3] > 3 || field[4] > 1 || field[5] > 24'hffffff
          || field[6] > 24'hffffff || field[7] > 8'h7f || field[8] > 1 || field[9] > 1 || field[10] > 1
          || field[11] > 11'h7ff || field[12] > 1)
        refuse($sformatf("row %0d holds a value out of range", row + 1));

      clk = field[0][0];
      rst_n = field[1][0];
      en = field[2][0];
      len = field[3][1:0];
      bit_in = field[4][0];
      #(STEP / 2);

      compare("d", d, field[5][23:0]);
      compare("v", v, field[6][23:0]);
      compare("sel", sel, field[7][6:0]);
      compare("swap", swap, field[8][0]);
      compare("int_rst", int_rst, field[9][0]);
      compare("chop", chop, field[10][0]);
      compare("code", code, field[11][10:0]);
      compare("done", done, field[12][0]);
      #(STEP / 2);
    end

    // trailer
    next_line();
    if ($sscanf(line, "end %h %s", expected_sum, extra) != 1) refuse("no end line");
    if (sum !== expected_sum) refuse("the checksum does not match");
    if ($fgets(line, file) != 0) refuse("lines follow the end line");
    $fclose(file);

    $display("checked = %0d", rows);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
