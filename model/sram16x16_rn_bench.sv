// Two writes and two reads of the real-number macro, timed as the transistor reference of the model bench.
`timescale 1ns / 1ps

module sram16x16_rn_bench #(
    parameter real VDD          = 1.80,
    parameter real T_CLK_WL     = 0.364,
    parameter real T_CLK_RWL    = 0.342,
    parameter real I_CELL       = 144.4,
    parameter real C_BL         = 26.1,
    parameter real C_RBL        = 17.8,
    parameter real K_REPLICA    = 2.0,
    parameter real V_TRIP       = 0.871,
    parameter real T_DRIVER     = 0.313,
    parameter real TAU          = 0.0178,
    parameter real DV_OUT       = 0.396,
    parameter real T_Q          = 0.418,
    parameter real OFFSET_MEAN  = -0.50,
    parameter real OFFSET_SIGMA = 7.48,
    parameter integer SEED      = 1,
    parameter real PERIOD       = 10.0,
    parameter real FIRST_EDGE   = 3.0,
    parameter real RESET_END    = 1.5,
    parameter real INPUT_CHANGE = 2.5,
    parameter integer FIRST_WORD  = 0,
    parameter integer SECOND_WORD = 1,
    parameter logic [15:0] EVEN_DATA = 16'h5555,
    parameter logic [15:0] ODD_DATA  = 16'haaaa
);
  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        EN = 1'b1;
  logic        WE = 1'b0;
  logic [3:0]  A = FIRST_WORD[3:0];
  logic [15:0] D = '0;
  wire  [15:0] Q;
  real         second_edge;
  logic [15:0] first_read;
  integer      failures = 0;

  sram16x16_rn #(
      .VDD(VDD), .T_CLK_WL(T_CLK_WL), .T_CLK_RWL(T_CLK_RWL), .I_CELL(I_CELL), .C_BL(C_BL), .C_RBL(C_RBL),
      .K_REPLICA(K_REPLICA), .V_TRIP(V_TRIP), .T_DRIVER(T_DRIVER), .TAU(TAU),
      .DV_OUT(DV_OUT), .T_Q(T_Q), .OFFSET_MEAN(OFFSET_MEAN), .OFFSET_SIGMA(OFFSET_SIGMA),
      .SEED(SEED)
  ) dut (.*);

  function automatic logic [15:0] stored(input integer word);
    return (word % 2) ? ODD_DATA : EVEN_DATA;
  endfunction

  // STIMULUS
  // Two writes, then the two words read back; inputs move while CLK is high, and Q is sampled
  // 0.2 ns before CLK falls, as in the transistor reference.
  task automatic cycle(input logic write, input integer word, output logic [15:0] sampled);
    CLK = 1'b1;
    #(INPUT_CHANGE);
    WE = write;
    A  = word[3:0];
    D  = stored(word);
    #(PERIOD / 2 - INPUT_CHANGE - 0.2) sampled = Q;
    #0.2 CLK = 1'b0;
    #(PERIOD / 2);
  endtask

  initial begin
    logic [15:0] ignored;
    logic [15:0] second_read;
    WE = 1'b1;
    A  = FIRST_WORD[3:0];
    D  = stored(FIRST_WORD);
    #(RESET_END) RST_N = 1'b1;
    #(FIRST_EDGE - RESET_END);
    cycle(1'b1, SECOND_WORD, ignored);
    cycle(1'b0, FIRST_WORD, ignored);
    cycle(1'b0, SECOND_WORD, first_read);
    second_edge = $realtime;
    cycle(1'b0, SECOND_WORD, second_read);

    if (first_read !== stored(FIRST_WORD)) begin
      $display("first read %h, expected %h", first_read, stored(FIRST_WORD));
      failures++;
    end
    if (second_read !== stored(SECOND_WORD)) begin
      $display("second read %h, expected %h", second_read, stored(SECOND_WORD));
      failures++;
    end
    $display("model_t_wl_sae_ns = %.4f", T_CLK_RWL + dut.core.T_REPLICA - T_CLK_WL);
    $display("model_split_mv = %.2f", 1e3 * dut.core.last_split);
    $display("model_access_ns = %.4f", dut.core.last_q_change - second_edge);
    $display("model_failures = %0d", failures);
    $finish;
  end

endmodule
