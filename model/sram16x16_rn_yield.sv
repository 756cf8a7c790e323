// Random reads of the model's sense amplifiers at a fixed bitline split, counting wrong bits and words.
`timescale 1ns / 1ps

module sram16x16_rn_yield #(
    parameter real    SPLIT_MV     = 10.0,
    parameter real    OFFSET_MEAN  = -0.5,  // mV
    parameter real    OFFSET_SIGMA = 7.5,   // mV
    parameter integer READS        = 1000000,
    parameter integer SEED         = 1
);
  import sram16x16_rn_equations::*;

  // DATA WORDS
  // xorshift64* with the top 16 bits of its product. The data must not come from $random:
  // $random and $dist_normal step the same 32-bit congruential generator, and a data stream
  // seeded beside the offset stream put 2.2 % more wrong bits than Phi into the sf record.
  localparam logic [63:0] DATA_MIX = 64'h2545_f491_4f6c_dd1d;

  function automatic logic [63:0] data_step(input logic [63:0] state);
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return state;
  endfunction

  // Each read takes a random word and a fresh offset for every bit, as if each read met
  // another amplifier of the population that the offset set samples.
  initial begin : reads
    integer      seed;
    logic [63:0] data_state;
    logic [63:0] product;
    integer      wrong_bits;
    integer      wrong_words;
    integer      ones;
    logic [15:0] word;
    logic        wrong;
    real         v_os;
    real         signed_split;

    seed        = SEED;
    data_state  = {32'h9e37_79b9, SEED[31:0]};
    wrong_bits  = 0;
    wrong_words = 0;
    ones        = 0;
    for (int read = 0; read < READS; read++) begin
      data_state = data_step(data_state);
      product    = data_state * DATA_MIX;
      word       = product[63:48];
      wrong = 1'b0;
      for (int bit_index = 0; bit_index < 16; bit_index++) begin
        offset_draw(seed, OFFSET_MEAN, OFFSET_SIGMA, v_os);
        signed_split = word[bit_index] ? 1e-3 * SPLIT_MV : -1e-3 * SPLIT_MV;
        if (read_decision(signed_split, v_os) !== word[bit_index]) begin
          wrong_bits++;
          wrong = 1'b1;
        end
      end
      ones += $countones(word);
      wrong_words += wrong;
    end
    $display("split_mv = %.3f", SPLIT_MV);
    $display("reads = %0d", READS);
    $display("bits = %0d", 16 * READS);
    $display("ones = %0d", ones);
    $display("wrong_bits = %0d", wrong_bits);
    $display("wrong_words = %0d", wrong_words);
    $finish;
  end

endmodule
