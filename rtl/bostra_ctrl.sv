module bostra_ctrl #(
  parameter int P = 6
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [1:0]  len,
  input  logic        bit_in,
  output logic [23:0] d,
  output logic [23:0] v,
  output logic [P:0]  sel,
  output logic        swap,
  output logic        int_rst,
  output logic        chop,
  output logic [10:0] code,
  output logic        done
);

  localparam int SOURCE_BITS = $clog2(P + 1);
  localparam int WAIT_CYCLES = 16;

  // the two edges of the reset synchronizer count as wait cycles
  localparam logic [3:0] WAIT_LAST = 4'(WAIT_CYCLES - 2);

  localparam logic [11:0] OWN_COLUMN = 12'h001;
  localparam logic [11:0] NEXT_NINE = 12'h3fe;
  localparam logic [P:0] SOURCE_ZERO = (P + 1)'(1);

  function automatic logic [11:0] rotate(input logic [11:0] mask, input logic [3:0] step);
    return (mask << step) | (mask >> (4'd12 - step));
  endfunction

  // reset synchronizer
  // en joins the asynchronous reset so that a low en clears the logic even
  // with the clock stopped. release waits for two falling edges of clk.
  logic clear_n;
  logic [1:0] enable_sync;
  logic reset_n;

  assign clear_n = rst_n & en;

  always_ff @(negedge clk or negedge clear_n)
    if (!clear_n) enable_sync <= '0;
    else enable_sync <= {enable_sync[0], 1'b1};

  assign reset_n = enable_sync[1];

  // sequence state
  logic running;
  logic reset_cycle;
  logic reset_released;
  logic [3:0] wait_count;
  logic [10:0] cycle;
  logic [1:0] length;
  logic [10:0] ones;

  // rotation state of each bit value
  logic [3:0] pointer [2];
  logic [SOURCE_BITS-1:0] source [2];
  logic [1:0] swap_bit;

  // cycle decode
  logic [10:0] last;
  logic [10:0] half;
  logic starting;
  logic decision;
  logic [10:0] next_cycle;
  logic finishing;

  always_comb begin
    case (length)
      2'b01: begin last = 11'd127;  half = 11'd64;   end
      2'b10: begin last = 11'd15;   half = 11'd8;    end
      2'b11: begin last = 11'd2047; half = 11'd1024; end
      default: begin last = 11'd255; half = 11'd128; end
    endcase
  end

  assign starting = running ? cycle == last : wait_count == WAIT_LAST;
  assign decision = bit_in & ~starting;
  assign next_cycle = starting ? '0 : cycle + 11'd1;
  assign finishing = running && !starting && next_cycle == last;

  // modes of this cycle
  logic [3:0] use_pointer;
  logic [SOURCE_BITS-1:0] use_source;
  logic use_swap;
  logic [11:0] own;
  logic [11:0] span;
  logic [P:0] onehot;

  assign use_pointer = starting ? '0 : pointer[decision];
  assign use_source = starting ? '0 : source[decision];
  assign use_swap = starting ? 1'b0 : swap_bit[decision];

  assign own = rotate(OWN_COLUMN, use_pointer);
  assign span = rotate(NEXT_NINE, use_pointer);
  assign onehot = SOURCE_ZERO << use_source;

  // falling edge, t_d into phase 1
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      running <= 1'b0;
      reset_cycle <= 1'b1;
      wait_count <= '0;
      cycle <= '0;
      length <= '0;
      ones <= '0;
      pointer[0] <= '0;
      pointer[1] <= '0;
      source[0] <= '0;
      source[1] <= '0;
      swap_bit <= '0;
      d <= '0;
      v <= '0;
      // cycle 0 steering is kept through the wait, so both transistors are
      // already biased as the first phase 1 samples LINE_L
      sel <= SOURCE_ZERO;
      swap <= 1'b0;
      chop <= 1'b0;
      done <= 1'b0;
    end else if (!running && !starting) begin
      wait_count <= wait_count + 4'd1;
    end else begin
      running <= 1'b1;
      reset_cycle <= starting;
      cycle <= next_cycle;
      ones <= starting ? '0 : ones + 11'(decision);
      if (starting) length <= len;

      if (decision) begin
        d <= {span, span};
        v <= {own, own};
      end else begin
        d <= {span, ~own};
        v <= {12'h000, own};
      end
      sel <= use_swap ? ~onehot : onehot;
      swap <= use_swap;

      if (starting) begin
        pointer[0] <= 4'd1;
        pointer[1] <= '0;
        source[0] <= SOURCE_BITS'(1);
        source[1] <= '0;
        swap_bit <= 2'b01;
      end else begin
        pointer[decision] <= use_pointer == 4'd11 ? '0 : use_pointer + 4'd1;
        source[decision] <= use_source == SOURCE_BITS'(P) ? '0 : use_source + SOURCE_BITS'(1);
        swap_bit[decision] <= ~use_swap;
      end

      if (starting) chop <= 1'b0;
      else if (next_cycle == half) chop <= 1'b1;

      done <= finishing;
    end
  end

  // code is loaded at the falling edge of cycle len-1, together with the
  // rising done, and only rst_n clears it, so a reading survives a low en
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) code <= '0;
    else if (finishing) code <= ones + 11'(decision);

  // int_rst falls on the rising edge of cycle 0, inside phase 2, so the
  // reset never reopens in the phase 1 gap of cycle 1
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) reset_released <= 1'b0;
    else reset_released <= reset_cycle & running;

  assign int_rst = reset_cycle & ~reset_released;

endmodule
