`timescale 1ns / 1ps

module bostra_top #(
  parameter real TEMPERATURE = 37.0,
  parameter real CLKD_DELAY_US = 3.0,
  parameter real STROBE_DELAY_US = 0.1
) (
  input  logic        CLK,
  input  logic        EN,
  input  logic [6:0]  SEL,
  input  logic        SWAP,
  input  logic        RST,
  input  logic        CHOP,
  input  logic [23:0] D,
  input  logic [23:0] V,
  input  real         TEMP = TEMPERATURE,
  output logic        BIT,
  output logic        CLKD
);

  localparam int SOURCES = 7;
  localparam int BLOCKS = 24;
  localparam int COLUMNS = 12;
  localparam int ACCUMULATORS = 8;

  `include "bostra_top_parameters.svh"

  // integrator state, volts on Cint
  real state = 0.0;
  logic known = 1'b1;

  // the gains are summed in the order of numpy's pairwise sum (one by one below eight blocks, otherwise in
  // eight partial sums joined in pairs) to give each step the same double as the model. a sum in block order
  // differs in the last bits
  function automatic real gain(input logic [BLOCKS-1:0] mask);
    real chosen [BLOCKS];
    real partial [ACCUMULATORS];
    real total;
    int count;
    int index;

    count = 0;
    for (int block = 0; block < BLOCKS; block++)
      if (mask[block]) begin
        chosen[count] = block_gain[block];
        count++;
      end

    total = 0.0;
    if (count < ACCUMULATORS) begin
      for (index = 0; index < count; index++) total = total + chosen[index];
      return total;
    end

    for (int first = 0; first < ACCUMULATORS; first++) partial[first] = chosen[first];
    for (index = ACCUMULATORS; index < count - count % ACCUMULATORS; index += ACCUMULATORS)
      for (int offset = 0; offset < ACCUMULATORS; offset++) partial[offset] = partial[offset] + chosen[index + offset];
    total = ((partial[0] + partial[1]) + (partial[2] + partial[3])) + ((partial[4] + partial[5]) + (partial[6] + partial[7]));
    for (; index < count; index++) total = total + chosen[index];
    return total;
  endfunction

  // horner's rule
  function automatic real line(input int dem_state, input bit difference, input real temperature);
    real value;
    value = 0.0;
    for (int term = 0; term < FIT_TERMS; term++)
      value = value * temperature + (difference ? delta_fit[dem_state][term] : vbe_fit[dem_state][term]);
    return value;
  endfunction

  // piecewise linear, continued along the end segments
  function automatic real residue_at(input bit bit_value, input real temperature);
    int index;
    real fraction;
    if (RESIDUE_POINTS == 1) return residue[bit_value][0];
    index = -1;
    for (int point = 0; point < RESIDUE_POINTS; point++)
      if (residue_temperature[point] < temperature) index++;
    if (index < 0) index = 0;
    if (index > RESIDUE_POINTS - 2) index = RESIDUE_POINTS - 2;
    fraction = (temperature - residue_temperature[index])
               / (residue_temperature[index + 1] - residue_temperature[index]);
    return residue[bit_value][index] + fraction * (residue[bit_value][index + 1] - residue[bit_value][index]);
  endfunction

  // source on transistor A, -1 unless exactly one source is steered
  function automatic int source_of(input logic [SOURCES-1:0] select, input logic swapped);
    logic [SOURCES-1:0] onehot;
    onehot = swapped ? ~select : select;
    if ($countones(onehot) != 1) return -1;
    for (int source = 0; source < SOURCES; source++)
      if (onehot[source]) return source;
    return -1;
  endfunction

  // transfer at the start of phase 2
  // an unknown or unsteered control input leaves the state unknown until RST or a low EN. the check is a
  // reduction xor because $isunknown of a concatenation stays at 1 in Icarus 13 once any bit was unknown
  always @(posedge CLK or negedge EN) begin : transfer
    int source;
    int dem_state;
    bit bit_value;
    real temperature;
    real charge;

    source = source_of(SEL, SWAP);
    if (EN !== 1'b1) begin
      state = 0.0;
      known = 1'b1;
    end else if ((^{SEL, SWAP, RST, CHOP, D, V}) === 1'bx || source < 0) begin
      known = 1'b0;
    end else begin
      dem_state = source + SOURCES * SWAP;
      bit_value = V[BLOCKS-1:COLUMNS] != '0;
      temperature = TEMP;
      charge = gain(D) * line(dem_state, 1'b1, temperature) - gain(V) * line(dem_state, 1'b0, temperature)
               + residue_at(bit_value, temperature);

      // int_rst still shorts Cint here in cycle 0, as it falls only at the rise of CLKD
      if (RST) begin
        state = 0.0;
        known = 1'b1;
      end
      state = state + (charge + (CHOP ? -OFFSET_STEP : OFFSET_STEP));
    end
  end

  // comparator strobe in phase 1
  always @(negedge CLK) begin
    #(STROBE_DELAY_US * 1us);
    if (EN !== 1'b1) BIT = 1'b0;
    else if (!known) BIT = 1'bx;
    else BIT = state > THRESHOLD;
  end

  always @(EN)
    if (EN !== 1'b1) BIT = 1'b0;

  // logic clock
  always @(CLK) CLKD <= #(CLKD_DELAY_US * 1us) CLK;

  initial
    if (!(STROBE_DELAY_US > 0.0 && STROBE_DELAY_US < CLKD_DELAY_US))
      $fatal(1, "bostra_top: the strobe at %g us must come before the fall of CLKD at %g us",
             STROBE_DELAY_US, CLKD_DELAY_US);

endmodule
