// Sequencer of the 16x16 SRAM: input latches, row predecode and the clocked wordline, precharge and write gates.
module sram_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        DONE,     // replica column, read only
    output logic [15:0] WL,
    output logic        RWL,
    output logic        PRE_B,    // low: column precharge on
    output logic        RPRE_B,   // low: replica precharge on
    output logic        WEN,
    output logic [15:0] DW
);

  logic clock;
  logic done_n;
  logic data_open;

  logic [3:0] address;
  logic [3:0] address_n;
  logic [3:0][1:0] address_level;  // per bit: {true, complement}
  logic       write;
  logic       write_n;
  logic       enable;
  logic       enable_n;

  logic [3:0]  low_n;            // A[1:0] decoded with EN, active low
  logic [3:0]  high_n;           // A[3:2] decoded, active low
  logic [15:0] select;
  logic        read_enable;
  logic        write_enable;
  logic        write_request;    // incoming, for the data latches
  logic        precharge_n;

  // CLOCK AND DONE
  (* keep *) sky130_fd_sc_hd__clkbuf_8 clock_buffer (.A(CLK), .X(clock));
  (* keep *) sky130_fd_sc_hd__inv_6 done_inverter (.A(DONE), .Y(done_n));

  // INPUT LATCHES
  // The latches are kit cells with their own asynchronous reset, because Yosys maps an
  // always_latch reset from read_slang onto the latch enable and data instead. Each gives both
  // polarities, so the predecode needs no inverters.
  for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : address_latch
    (* keep *) sky130_fd_sc_hd__dlrbn_1 latch (
        .D(A[bit_index]), .GATE_N(clock), .RESET_B(RST_N),
        .Q(address[bit_index]), .Q_N(address_n[bit_index])
    );
  end

  (* keep *) sky130_fd_sc_hd__dlrbn_1 write_latch (
      .D(WE), .GATE_N(clock), .RESET_B(RST_N), .Q(write), .Q_N(write_n)
  );
  (* keep *) sky130_fd_sc_hd__dlrbn_2 enable_latch (
      .D(EN), .GATE_N(clock), .RESET_B(RST_N), .Q(enable), .Q_N(enable_n)
  );

  // PREDECODE
  // Two inverting levels after the latches, kept as kit cells: the select must reach its
  // wordline gate within half a 5 ns cycle of the latches opening at the slow corner.
  for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : address_polarity
    assign address_level[bit_index] = {address[bit_index], address_n[bit_index]};
  end

  for (genvar code = 0; code < 4; code++) begin : predecode
    (* keep *) sky130_fd_sc_hd__nand3_1 low_decoder (
        .A(enable),
        .B(address_level[0][code % 2]),
        .C(address_level[1][code / 2]),
        .Y(low_n[code])
    );
    (* keep *) sky130_fd_sc_hd__nand2_1 high_decoder (
        .A(address_level[2][code % 2]),
        .B(address_level[3][code / 2]),
        .Y(high_n[code])
    );
  end

  for (genvar row = 0; row < 16; row++) begin : row_select
    (* keep *) sky130_fd_sc_hd__nor2_1 row_decoder (
        .A(low_n[row % 4]), .B(high_n[row / 4]), .Y(select[row])
    );
  end

  (* keep *) sky130_fd_sc_hd__nor2_1 read_decoder (.A(enable_n), .B(write), .Y(read_enable));
  (* keep *) sky130_fd_sc_hd__nor2_1 write_decoder (.A(enable_n), .B(write_n), .Y(write_enable));
  assign write_request = EN & WE;

  // WORDLINE GATES
  // Each wordline and RWL leaves through one kit gate that sees the buffered clock, so
  // the clock-to-wordline path is fixed and synthesis cannot rebuild it. The clock takes pin C,
  // the bottom of the NMOS stack, so the lines rise a little later and precharge is off first.
  for (genvar row = 0; row < 16; row++) begin : row_gate
    (* keep *) sky130_fd_sc_hd__and3_4 wordline_gate (
        .A(select[row]), .B(done_n), .C(clock), .X(WL[row])
    );
  end

  (* keep *) sky130_fd_sc_hd__and3_4 replica_wordline_gate (
      .A(read_enable), .B(done_n), .C(clock), .X(RWL)
  );

  // PRECHARGE AND WRITE GATES
  // PRE_B sees both the pin clock and the buffered one, so it rises a clock buffer ahead of
  // the wordlines and falls only with them. The large inverter takes PRE_B past VDD - 0.45 V,
  // where the precharge devices are off, before any wordline, RWL or WEN reaches 20 % of VDD.
  (* keep *) sky130_fd_sc_hd__o21ai_4 precharge_gate (
      .A1(CLK), .A2(clock), .B1(enable), .Y(precharge_n)
  );
  (* keep *) sky130_fd_sc_hd__inv_16 precharge_driver (.A(precharge_n), .Y(PRE_B));
  (* keep *) sky130_fd_sc_hd__and2_2 replica_precharge_gate (.A(read_enable), .B(clock), .X(RPRE_B));
  (* keep *) sky130_fd_sc_hd__and2_4 write_gate (.A(write_enable), .B(clock), .X(WEN));

  // DATA LATCHES
  // The data latches open only in the low phase ahead of a write, so DW and the write drivers
  // stay still in reads and idle cycles. The write request is taken from the pins, because the
  // latched one falls a latch delay after WEN and would open the latches briefly when a read
  // follows a write. They also wait for the WEN net itself, so a late WEN keeps them closed and
  // the write data never changes while a cell is still open. The gate takes the pin clock,
  // because the buffered one would close the latches too late for the 1.0 ns hold time.
  (* keep *) sky130_fd_sc_hd__nor3b_2 data_gate (
      .A(CLK), .B(WEN), .C_N(write_request), .Y(data_open)
  );

  for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : data_latch
    (* keep *) sky130_fd_sc_hd__dlrtp_1 latch (
        .D(D[bit_index]), .GATE(data_open), .RESET_B(RST_N), .Q(DW[bit_index])
    );
  end

endmodule
