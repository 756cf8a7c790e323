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
  logic       write;
  logic       enable;

  logic [15:0] select;
  logic        read_enable;
  logic        write_enable;
  logic        write_request;    // incoming, for the data latches

  // CLOCK AND DONE
  (* keep *) sky130_fd_sc_hd__clkbuf_8 clock_buffer (.A(CLK), .X(clock));
  (* keep *) sky130_fd_sc_hd__inv_6 done_inverter (.A(DONE), .Y(done_n));

  // INPUT LATCHES
  // The latches are kit cells with their own asynchronous reset, because Yosys maps an
  // always_latch reset from read_slang onto the latch enable and data instead.
  for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : address_latch
    (* keep *) sky130_fd_sc_hd__dlrtn_1 latch (
        .D(A[bit_index]), .GATE_N(clock), .RESET_B(RST_N), .Q(address[bit_index])
    );
  end

  (* keep *) sky130_fd_sc_hd__dlrtn_1 write_latch (.D(WE), .GATE_N(clock), .RESET_B(RST_N), .Q(write));
  (* keep *) sky130_fd_sc_hd__dlrtn_1 enable_latch (.D(EN), .GATE_N(clock), .RESET_B(RST_N), .Q(enable));

  // PREDECODE
  always_comb begin
    select = '0;
    select[address] = enable;
  end

  assign read_enable  = enable & ~write;
  assign write_enable = enable & write;
  assign write_request = EN & WE;

  // WORDLINE GATES
  // Each wordline and RWL leaves through one kit gate that sees the buffered clock, so
  // the clock-to-wordline path is fixed and synthesis cannot rebuild it.
  for (genvar row = 0; row < 16; row++) begin : row_gate
    (* keep *) sky130_fd_sc_hd__and3_4 wordline_gate (
        .A(select[row]), .B(clock), .C(done_n), .X(WL[row])
    );
  end

  (* keep *) sky130_fd_sc_hd__and3_4 replica_wordline_gate (
      .A(read_enable), .B(clock), .C(done_n), .X(RWL)
  );

  // PRECHARGE AND WRITE GATES
  // PRE_B sees both the pin clock and the buffered one, so it rises a clock buffer ahead of
  // the wordlines and falls only with them.
  (* keep *) sky130_fd_sc_hd__o21a_4 precharge_gate (.A1(CLK), .A2(clock), .B1(enable), .X(PRE_B));
  (* keep *) sky130_fd_sc_hd__and2_2 replica_precharge_gate (.A(read_enable), .B(clock), .X(RPRE_B));
  (* keep *) sky130_fd_sc_hd__and2_4 write_gate (.A(write_enable), .B(clock), .X(WEN));

  // DATA LATCHES
  // The data latches open only in the low phase ahead of a write, so DW and the write drivers
  // stay still in reads and idle cycles. The write request is taken from the pins, because the
  // latched one falls a latch delay after WEN and would open the latches briefly when a read
  // follows a write. They also wait for the WEN net itself, so a late WEN keeps them closed and
  // the write data never changes while a cell is still open.
  (* keep *) sky130_fd_sc_hd__nor3b_2 data_gate (
      .A(clock), .B(WEN), .C_N(write_request), .Y(data_open)
  );

  for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : data_latch
    (* keep *) sky130_fd_sc_hd__dlrtp_1 latch (
        .D(D[bit_index]), .GATE(data_open), .RESET_B(RST_N), .Q(DW[bit_index])
    );
  end

endmodule
