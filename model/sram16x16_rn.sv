// Real-number model of the sram16x16 macro: the RTL sequencer around the array, replica and column slices.
`timescale 1ns / 1ps

// The parameters default to the tt figures of the model bench (extracted col_slice4) and the
// tt offset set; a run overrides them from its top level with iverilog -P. Units: ns, fF, uA,
// V and mV for the offset, so uA x ns / fF comes out in volts.

// READ EQUATIONS
package sram16x16_rn_equations;

  // bitline split after the cell has pulled for a time t (ns), clipped at the rail
  function automatic real bitline_split(input real i_cell, input real t, input real c_bl,
                                        input real vdd);
    real split;
    split = i_cell * t / c_bl;
    if (split < 0.0) split = 0.0;
    if (split > vdd) split = vdd;
    return split;
  endfunction

  // WL to SAE: the k replica cells pull the replica bitline to the detector's trip point
  function automatic real replica_delay(input real c_rbl, input real vdd, input real v_trip,
                                        input real k_replica, input real i_cell,
                                        input real t_driver);
    return c_rbl * (vdd - v_trip) / (k_replica * i_cell) + t_driver;
  endfunction

  // latch regeneration from |dV - V_os| to dV_out; a larger input resolves at once
  function automatic real latch_time(input real tau, input real dv_out, input real dv,
                                     input real v_os);
    real input_split;
    input_split = dv - v_os;
    if (input_split < 0.0) input_split = -input_split;
    if (input_split < 1e-9) input_split = 1e-9;
    if (input_split >= dv_out) return 0.0;
    return tau * $ln(dv_out / input_split);
  endfunction

  // sense-amplifier decision: BL - BLB against the offset
  function automatic logic read_decision(input real signed_split, input real v_os);
    return (signed_split - v_os) > 0.0;
  endfunction

  // Gaussian draw in volts from an integer seed, at 1 uV resolution
  task automatic offset_draw(inout integer seed, input real mean_mv, input real sigma_mv,
                             output real offset);
    integer micro;
    micro = $dist_normal(seed, 0, 1000000);
    offset = 1e-3 * (mean_mv + sigma_mv * micro / 1.0e6);
  endtask

endpackage

// ARRAY, REPLICA AND COLUMN SLICES
module sram16x16_core_rn #(
    parameter real VDD          = 1.80,
    parameter real T_CLK_WL     = 0.364,    // CLK pin to WL, ns
    parameter real T_CLK_RWL    = 0.342,    // CLK pin to RWL, ns
    parameter real I_CELL       = 144.4,    // read current, uA
    parameter real C_BL         = 26.1,     // bitline, fF
    parameter real C_RBL        = 17.8,     // replica bitline, fF
    parameter real K_REPLICA    = 2.0,
    parameter real V_TRIP       = 0.871,    // detector trip point, V
    parameter real T_DRIVER     = 0.313,    // RBL at the trip point to SAE, ns
    parameter real TAU          = 0.0178,   // latch time constant, ns
    parameter real DV_OUT       = 0.396,    // split above which the latch adds no delay, V
    parameter real T_Q          = 0.418,    // SAE to Q at a full split, ns
    parameter real OFFSET_MEAN  = -0.50,    // mV
    parameter real OFFSET_SIGMA = 7.48,     // mV
    parameter integer SEED      = 1
) (
    input  logic [15:0] WL,
    input  logic        RWL,
    input  logic        PRE_B,
    input  logic        RPRE_B,
    input  logic        WEN,
    input  logic [15:0] DW,
    output logic        DONE,
    output logic [15:0] Q
);
  import sram16x16_rn_equations::*;

  localparam real T_REPLICA = replica_delay(C_RBL, VDD, V_TRIP, K_REPLICA, I_CELL, T_DRIVER);

  logic [15:0] memory[16];
  real         offset[16];
  logic [15:0] wordline;
  logic        replica_wordline;
  logic        precharge_off;
  logic        replica_precharge_off;
  logic        write_enable;
  logic [15:0] write_data;
  logic        sae;
  logic [15:0] q_state;
  real         wordline_rise;
  real         last_q_change;
  real         last_split;
  logic        wordline_low;

  assign DONE = sae;
  assign Q    = q_state;

  // OFFSETS
  initial begin : draw_offsets
    integer seed;
    seed = SEED;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      offset_draw(seed, OFFSET_MEAN, OFFSET_SIGMA, offset[bit_index]);
    sae           = 1'b0;
    q_state       = 'x;
    wordline_rise = 0.0;
    wordline_low  = 1'b1;
    last_q_change = 0.0;
    last_split    = 0.0;
  end

  // SEQUENCER OUTPUTS
  // The kit's functional cell models have no delay, so every sequencer output reaches the
  // array one CLK-to-WL delay late. All of them move together, which keeps their order. RWL
  // has its own, shorter delay, because its line is lighter than a wordline.
  always @(WL) wordline <= #(T_CLK_WL) WL;
  always @(RWL) replica_wordline <= #(T_CLK_RWL) RWL;
  always @(PRE_B) precharge_off <= #(T_CLK_WL) PRE_B;
  always @(RPRE_B) replica_precharge_off <= #(T_CLK_WL) RPRE_B;
  always @(WEN) write_enable <= #(T_CLK_WL) WEN;
  always @(DW) write_data <= #(T_CLK_WL) DW;

  // WRITE
  always @* begin
    for (int row = 0; row < 16; row++)
      if (wordline[row] === 1'b1 && write_enable === 1'b1) memory[row] = write_data;
  end

  // WORDLINE RISE
  always @(wordline) begin
    if (wordline_low && wordline !== 16'h0000) wordline_rise = $realtime;
    wordline_low = (wordline === 16'h0000);
  end

  // REPLICA COLUMN
  always @(posedge replica_wordline) begin
    #(T_REPLICA);
    if (replica_wordline === 1'b1 && replica_precharge_off === 1'b1) sae = 1'b1;
  end

  always @(negedge replica_precharge_off) begin
    #(T_DRIVER);
    sae = 1'b0;
  end

  // SENSE AMPLIFIERS
  always @(posedge sae) begin : sense
    real    split;
    real    settle;
    integer row;
    integer selected;
    logic [15:0] word;

    selected = 0;
    row      = 0;
    for (int index = 0; index < 16; index++)
      if (wordline[index] === 1'b1) begin
        selected++;
        row = index;
      end

    if (selected != 1 || precharge_off !== 1'b1) begin
      q_state <= #(T_Q) 'x;
    end else begin
      word  = memory[row];
      split = bitline_split(I_CELL, $realtime - wordline_rise, C_BL, VDD);
      last_split = split;
      for (int bit_index = 0; bit_index < 16; bit_index++) begin
        real signed_split;
        logic decision;
        // a stored 1 pulls BLB down, so BL - BLB is positive
        signed_split = (word[bit_index] === 1'b1) ? split : -split;
        if (word[bit_index] !== 1'b0 && word[bit_index] !== 1'b1) decision = 1'bx;
        else decision = read_decision(signed_split, offset[bit_index]);
        settle = latch_time(TAU, DV_OUT, signed_split, offset[bit_index]) + T_Q;
        q_state[bit_index] <= #(settle) decision;
      end
    end
  end

  always @(q_state) last_q_change = $realtime;

endmodule

// MACRO
module sram16x16_rn #(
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
    parameter integer SEED      = 1
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);
  logic [15:0] wl;
  logic        rwl;
  logic        pre_b;
  logic        rpre_b;
  logic        wen;
  logic [15:0] dw;
  logic        done;

  sram_ctrl sequencer (
      .CLK(CLK), .RST_N(RST_N), .EN(EN), .WE(WE), .A(A), .D(D), .DONE(done),
      .WL(wl), .RWL(rwl), .PRE_B(pre_b), .RPRE_B(rpre_b), .WEN(wen), .DW(dw)
  );

  sram16x16_core_rn #(
      .VDD(VDD), .T_CLK_WL(T_CLK_WL), .T_CLK_RWL(T_CLK_RWL), .I_CELL(I_CELL), .C_BL(C_BL), .C_RBL(C_RBL),
      .K_REPLICA(K_REPLICA), .V_TRIP(V_TRIP), .T_DRIVER(T_DRIVER), .TAU(TAU),
      .DV_OUT(DV_OUT), .T_Q(T_Q), .OFFSET_MEAN(OFFSET_MEAN), .OFFSET_SIGMA(OFFSET_SIGMA),
      .SEED(SEED)
  ) core (
      .WL(wl), .RWL(rwl), .PRE_B(pre_b), .RPRE_B(rpre_b), .WEN(wen), .DW(dw),
      .DONE(done), .Q(Q)
  );

endmodule
