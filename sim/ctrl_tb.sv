// Self-checking testbench of the sequencer inside the real-number model: reset test and random traffic.
`timescale 1ns/1ps

`ifndef SEQUENCER
`define SEQUENCER dut.sequencer
`endif

module ctrl_tb;

  localparam int      ACCESSES    = 12000;
  localparam int      SEED        = 20251;
  localparam realtime PERIOD      = 10.0;
  localparam realtime INPUT_DELAY = 2.5;   // after the rising edge, as in the macro bench
  localparam int      RESET_CYCLES = 3;
  localparam int      SHOWN       = 20;    // failures printed in full

  typedef enum {IDLE, READ, WRITE} operation_t;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        EN, WE;
  logic [3:0]  A;
  logic [15:0] D;
  wire  [15:0] Q;

  sram16x16_rn dut (.CLK, .RST_N, .EN, .WE, .A, .D, .Q);

  // SEQUENCER OUTPUTS
  wire [15:0] WL     = `SEQUENCER.WL;
  wire        RWL    = `SEQUENCER.RWL;
  wire        PRE_B  = `SEQUENCER.PRE_B;
  wire        RPRE_B = `SEQUENCER.RPRE_B;
  wire        WEN    = `SEQUENCER.WEN;
  wire [15:0] DW     = `SEQUENCER.DW;
  wire        DONE   = `SEQUENCER.DONE;

  always #(PERIOD / 2) CLK = ~CLK;

  // FAILURE COUNT
  int failures = 0;
  int reset_failures = 0;
  int reset_checks = 0;
  int checks = 0;

  function automatic void fail(string message);
    failures++;
    if (failures <= SHOWN) $display("FAIL at %0.2f ns: %s", $realtime, message);
  endfunction

  function automatic void expect_true(bit condition, string message);
    checks++;
    if (!condition) fail(message);
  endfunction

  // REFERENCE MEMORY
  logic [15:0] memory [16];
  logic [15:0] last_read;
  bit          read_done = 1'b0;

  // STIMULUS
  integer     seed = SEED;
  operation_t upcoming = IDLE;   // started by the next rising edge
  operation_t current = IDLE;
  logic [3:0] current_address;
  logic [15:0] current_data;
  int         accesses = 0;
  int         reads = 0;
  int         writes = 0;

  function automatic logic [15:0] random_word();
    return 16'($random(seed));
  endfunction

  function automatic void present(operation_t operation, logic [3:0] address, logic [15:0] data);
    logic [15:0] noise = random_word();
    upcoming = operation;
    EN = operation != IDLE;
    WE = operation == WRITE || (operation == IDLE && noise[0]);
    A = address;
    D = data;
  endfunction

  function automatic operation_t random_operation();
    int draw = $unsigned($random(seed)) % 20;
    return draw < 2 ? IDLE : draw < 11 ? READ : WRITE;
  endfunction

  // ACTIVITY OF ONE PHASE
  // Each flag records whether a signal was high at any time in its window, so a glitch or a
  // wordline that opens and closes between two samples is still seen.
  bit         checking = 1'b0;
  logic [15:0] wordlines_seen;
  bit         replica_seen, write_seen, precharge_seen, replica_precharge_seen, done_seen;

  function automatic void clear_activity();
    wordlines_seen = WL;
    replica_seen = RWL === 1'b1;
    write_seen = WEN === 1'b1;
    precharge_seen = PRE_B === 1'b1;
    replica_precharge_seen = RPRE_B === 1'b1;
    done_seen = DONE === 1'b1;
  endfunction

  always @(WL or RWL or WEN or PRE_B or RPRE_B or DONE) begin
    wordlines_seen |= WL;
    replica_seen |= RWL === 1'b1;
    write_seen |= WEN === 1'b1;
    precharge_seen |= PRE_B === 1'b1;
    replica_precharge_seen |= RPRE_B === 1'b1;
    done_seen |= DONE === 1'b1;
  end

  // MONITORS
  always @(posedge DONE) if (checking) begin
    #0.01;
    expect_true(WL === '0 && RWL === 1'b0, "wordline or RWL still high after DONE");
  end

  always @(DW) if (checking)
    expect_true(CLK === 1'b0 && upcoming == WRITE, "DW moved outside the low phase ahead of a write");

  always @(Q) if (checking && read_done)
    expect_true(current == READ, $sformatf("Q moved to %h in a cycle that is not a read", Q));

  // CHECKS
  function automatic void check_known(string when);
    // A reduction XOR is X when any bit is X or Z. Icarus's $isunknown returned 1 for a
    // concatenation of known bits, so it is not used.
    expect_true((^{WL, RWL, PRE_B, RPRE_B, WEN, DW}) !== 1'bx,
                $sformatf("X or Z on a sequencer output %s", when));
  endfunction

  function automatic void check_idle(string when);
    check_known(when);
    expect_true(WL === '0 && RWL === 1'b0 && WEN === 1'b0 && PRE_B === 1'b0 && RPRE_B === 1'b0,
                $sformatf("sequencer not idle %s", when));
  endfunction

  function automatic void check_high_phase();
    logic [15:0] row = 16'b1 << current_address;
    check_known("in the high phase");
    case (current)
      READ: begin
        expect_true(wordlines_seen === row, $sformatf("read of word %0d opened wordlines %h", current_address, wordlines_seen));
        expect_true(replica_seen && done_seen, "read without RWL or DONE");
        expect_true(WL === '0 && RWL === 1'b0, "wordline still open at the end of a read");
        expect_true(!write_seen, "WEN high in a read");
        expect_true(PRE_B === 1'b1 && RPRE_B === 1'b1, "precharge on during a read");
      end
      WRITE: begin
        expect_true(wordlines_seen === row && WL === row,
                    $sformatf("write of word %0d opened wordlines %h", current_address, wordlines_seen));
        expect_true(WEN === 1'b1 && PRE_B === 1'b1, "WEN low or precharge on during a write");
        expect_true(!replica_seen && !replica_precharge_seen && !done_seen, "replica active in a write");
        expect_true(DW === current_data, $sformatf("DW %h while writing %h", DW, current_data));
      end
      IDLE: begin
        expect_true(wordlines_seen === '0 && !replica_seen && !write_seen, "wordline, RWL or WEN in an idle cycle");
        expect_true(!precharge_seen && !replica_precharge_seen, "precharge off in an idle cycle");
      end
    endcase
  endfunction

  function automatic void check_low_phase();
    check_idle("in the low phase");
    expect_true(wordlines_seen === '0 && !replica_seen && !write_seen && !precharge_seen
                && !replica_precharge_seen, "sequencer active in the low phase");
  endfunction

  function automatic void check_read_data();
    if (current == READ) begin
      expect_true(Q === memory[current_address],
                  $sformatf("read of word %0d gave %h, expected %h", current_address, Q, memory[current_address]));
      last_read = Q;
      read_done = 1'b1;
    end else if (read_done) begin
      expect_true(Q === last_read, $sformatf("Q %h did not hold %h", Q, last_read));
    end
  endfunction

  // ONE CYCLE
  // The cycle runs from the rising edge to just before the next one: inputs of the next access
  // move 2.5 ns after the edge, the high phase is judged 0.1 ns before the falling edge, and the
  // low phase from 0.5 ns after it to 0.1 ns before the next rising edge.
  task automatic cycle(operation_t next_operation, logic [3:0] next_address, logic [15:0] next_data);
    @(posedge CLK);
    current = upcoming;
    current_address = A;
    current_data = D;
    if (current == WRITE) memory[A] = D;
    #(INPUT_DELAY) present(next_operation, next_address, next_data);
    #(PERIOD / 2 - INPUT_DELAY - 0.1) check_high_phase();
    #0.6 clear_activity();
    #(PERIOD / 2 - 0.6) check_low_phase();
    check_read_data();
    clear_activity();
  endtask

  // RESET TEST
  // Inputs are unknown while RST_N is low, and every output must still be known and idle in
  // both phases. Then idle cycles with reset released must keep them so.
  task automatic reset_test();
    int failures_before = failures;
    EN = 1'bx;
    WE = 1'bx;
    A = 'x;
    D = 'x;
    repeat (RESET_CYCLES * 4) begin
      #(PERIOD / 4 - 0.01);
      check_idle("during reset");
      expect_true(DW === '0, "DW not cleared by reset");
      reset_checks++;
      #0.01;
    end
    @(posedge CLK);
    #(INPUT_DELAY);
    RST_N = 1'b1;
    present(IDLE, 4'($random(seed)), random_word());
    repeat (RESET_CYCLES) begin
      @(negedge CLK);
      #(PERIOD / 4);
      check_idle("after reset, idle");
      expect_true(DW === '0, "DW moved after reset in an idle cycle");
      @(posedge CLK);
      #(PERIOD / 4);
      check_idle("after reset, idle");
      reset_checks += 2;
      present(IDLE, 4'($random(seed)), random_word());
    end
    reset_failures = failures - failures_before;
  endtask

  // TEST
  initial begin
    reset_test();
    clear_activity();
    checking = 1'b1;

    for (int word = 0; word < 16; word++) begin
      cycle(WRITE, 4'(word), random_word());
      accesses++;
      writes++;
    end

    while (accesses < ACCESSES) begin
      operation_t operation;
      operation = random_operation();
      cycle(operation, 4'($random(seed)), random_word());
      if (operation != IDLE) accesses++;
      reads += operation == READ;
      writes += operation == WRITE;
    end
    repeat (2) cycle(IDLE, 4'($random(seed)), random_word());

    $display("accesses = %0d", accesses);
    $display("reads = %0d", reads);
    $display("writes = %0d", writes);
    $display("checks = %0d", checks);
    $display("reset_checks = %0d", reset_checks);
    $display("reset_failures = %0d", reset_failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
