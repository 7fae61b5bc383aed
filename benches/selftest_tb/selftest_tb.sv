`timescale 1ns / 1ps

// ONE FAULT CASE
module selftest_case
  import memory_faults::*;
#(
  parameter      NAME           = "",
  parameter int  FAULT          = NONE,
  parameter int  ADDRESS        = 0,
  parameter int  BIT            = 0,
  parameter bit  VALUE          = 0,
  parameter bit  RISING         = 1,
  parameter int  AGGRESSOR      = 0,
  parameter int  AGGRESSOR_BIT  = 0,
  parameter int  ALIAS          = 0,
  parameter int  EXPECTED_FIRST = 0,   // fail count of the first run from the power-on content
  parameter int  EXPECTED_AGAIN = 0,   // fail count of a run that follows a finished run
  parameter bit  SATURATE       = 0    // preset the count near its top in one more run
) (
  input  logic clk,
  input  logic rst_n,
  output int   failures,
  output logic finished
);

  localparam int ACCESSES     = 640;   // 2 backgrounds of 10 operations on each of 32 words
  localparam int CLOCK_LIMIT  = 1000;

  logic        test_mode, start, assist_off_mode;
  logic        func_cen, func_wen, func_assist_off;
  logic [4:0]  func_a;
  logic [7:0]  func_d;
  logic        mem_cen, mem_wen, mem_assist_off;
  logic [4:0]  mem_a;
  logic [7:0]  mem_d, mem_q;
  logic        done, pass;
  logic [11:0] fail_count;

  sram_selftest dut (.*);

  memory_model #(
    .FAULT(FAULT), .ADDRESS(ADDRESS), .BIT(BIT), .VALUE(VALUE), .RISING(RISING),
    .AGGRESSOR(AGGRESSOR), .AGGRESSOR_BIT(AGGRESSOR_BIT), .ALIAS(ALIAS)
  ) macro (
    .CLK(clk), .CEN(mem_cen), .WEN(mem_wen), .A(mem_a), .D(mem_d),
    .ASSIST_OFF(mem_assist_off), .Q(mem_q)
  );

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %0s: %0s", NAME, what);
    end
  endtask

  // MODE DURING A RUN
  // Every access of a run must find the ASSIST_OFF register in the mode that the run was started with.
  logic requested_mode;
  int   wrong_mode_accesses;

  always @(posedge clk)
    if (test_mode && mem_cen === 1'b0 && macro.aor !== requested_mode)
      wrong_mode_accesses++;

  task automatic run(input bit mode, input int expected, input string label);
    int          clocks, accesses_before;
    logic [11:0] count_at_done;

    requested_mode      = mode;
    wrong_mode_accesses = 0;
    accesses_before     = macro.accesses;
    @(negedge clk);
    assist_off_mode = mode;
    start           = 1'b1;
    @(negedge clk);
    start = 1'b0;

    // A mode change in the middle of a run must wait until the run is done.
    clocks = 0;
    while (!done && clocks < CLOCK_LIMIT) begin
      @(negedge clk);
      clocks++;
      if (clocks == 100)
        assist_off_mode = !mode;
    end

    check(done === 1'b1, $sformatf("%0s: no done within %0d clocks", label, CLOCK_LIMIT));
    check(fail_count === expected,
          $sformatf("%0s: fail count %0d, expected %0d", label, fail_count, expected));
    check(pass === (expected == 0), $sformatf("%0s: pass %b with %0d expected", label, pass, expected));
    check(macro.accesses - accesses_before == ACCESSES,
          $sformatf("%0s: %0d accesses, expected %0d", label, macro.accesses - accesses_before, ACCESSES));
    check(wrong_mode_accesses == 0,
          $sformatf("%0s: %0d accesses not in ASSIST_OFF mode %b", label, wrong_mode_accesses, mode));

    count_at_done = fail_count;
    repeat (3) @(negedge clk);
    check(done === 1'b1 && fail_count === count_at_done, $sformatf("%0s: result not held after done", label));
    check(macro.aor === !mode, $sformatf("%0s: ASSIST_OFF register did not take the new mode after done", label));
  endtask

  initial begin
    failures        = 0;
    finished        = 1'b0;
    test_mode       = 1'b0;
    start           = 1'b0;
    assist_off_mode = 1'b0;
    func_cen        = 1'b1;
    func_wen        = 1'b1;
    func_a          = 5'd0;
    func_d          = 8'd0;
    func_assist_off = 1'b0;
    @(posedge rst_n);

    // FUNCTIONAL PATH
    @(negedge clk);
    func_wen = 1'b0;
    func_a   = 5'h15;
    func_d   = 8'h3c;
    #1;
    check({mem_cen, mem_wen, mem_a, mem_d, mem_assist_off} === {func_cen, func_wen, func_a, func_d, func_assist_off},
          "functional inputs do not pass with test_mode low");
    func_wen        = 1'b1;
    func_a          = 5'h0a;
    func_d          = 8'hc3;
    func_assist_off = 1'b1;
    #1;
    check({mem_cen, mem_wen, mem_a, mem_d, mem_assist_off} === {func_cen, func_wen, func_a, func_d, func_assist_off},
          "functional inputs do not pass with test_mode low");
    repeat (2) @(negedge clk);
    func_assist_off = 1'b0;
    repeat (2) @(negedge clk);

    // IDLE IN TEST MODE
    test_mode = 1'b1;
    func_cen  = 1'b0;
    #1;
    check(mem_cen === 1'b1, "macro not in standby while the self-test is idle");
    check(done === 1'b0 && pass === 1'b0, "done or pass before any run");
    @(negedge clk);

    // RUNS
    // Each run flips the mode input 100 clocks in, so the first two also change the mode with start.
    run(1'b1, EXPECTED_FIRST, "first run");
    run(1'b1, EXPECTED_AGAIN, "second run");
    run(1'b0, EXPECTED_AGAIN, "third run");

    // SATURATION
    // The count is preset to 0xff0 before the 0x55 background starts, so a fault with at least 16
    // wrong bits in that background must leave it at 0xfff.
    if (SATURATE) begin
      @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      repeat (300) @(negedge clk);
      force dut.fail_count = 12'hff0;
      #1 release dut.fail_count;
      repeat (CLOCK_LIMIT) begin
        if (done)
          break;
        @(negedge clk);
      end
      check(done === 1'b1 && fail_count === 12'hfff && pass === 1'b0,
            $sformatf("saturation run: fail count %0d, expected 4095", fail_count));
    end

    // ABANDONED RUN
    func_cen = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (50) @(negedge clk);
    test_mode = 1'b0;
    @(negedge clk);
    test_mode = 1'b1;
    repeat (700) @(negedge clk);
    check(done === 1'b0 && mem_cen === 1'b1, "a run went on after test_mode fell");

    check(macro.mode_violations == 0,
          $sformatf("%0d accesses changed ASSIST_OFF with CEN low", macro.mode_violations));
    check(macro.unknown_pins == 0, $sformatf("%0d edges captured unknown macro pins", macro.unknown_pins));
    finished = 1'b1;
  end

endmodule

// BENCH
module selftest_tb;
  import memory_faults::*;

  localparam int CASES = 14;

  logic clk;
  logic rst_n;
  int   failures [CASES];
  logic finished [CASES];

  initial begin
    clk   = 1'b0;
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  end

  always #50 clk = !clk;                 // 10 MHz, the highest clock at Va 0.7 V

  // FAULT CASES
  // Every expected count is taken by hand from the six March elements under both backgrounds, with
  // 0x55 giving bit b the physical value "logical XOR (b even)". The power-on content is 0x55.

  // no fault, so no read is wrong
  selftest_case #(.NAME("fault-free"), .EXPECTED_FIRST(0), .EXPECTED_AGAIN(0))
    case0 (clk, rst_n, failures[0], finished[0]);

  // bit 0 is physical 1 in the r1 of elements 2 and 4 (solid) and in the r0 of 1, 3 and 5 (0x55)
  selftest_case #(.NAME("stuck-at-0 word 0 bit 0"), .FAULT(STUCK), .ADDRESS(0), .BIT(0), .VALUE(0),
                  .EXPECTED_FIRST(5), .EXPECTED_AGAIN(5))
    case1 (clk, rst_n, failures[1], finished[1]);

  // bit 7 reads physical 0 in the r0 of elements 1, 3 and 5 in both backgrounds
  selftest_case #(.NAME("stuck-at-1 word 31 bit 7"), .FAULT(STUCK), .ADDRESS(31), .BIT(7), .VALUE(1),
                  .EXPECTED_FIRST(6), .EXPECTED_AGAIN(6))
    case2 (clk, rst_n, failures[2], finished[2]);

  // no rise: the r1 of elements 2 and 4 (solid), the r0 of 1, 3 and 5 after the failed physical w1 (0x55)
  selftest_case #(.NAME("transition up word 17 bit 2"), .FAULT(TRANSITION), .ADDRESS(17), .BIT(2), .RISING(1),
                  .EXPECTED_FIRST(5), .EXPECTED_AGAIN(5))
    case3 (clk, rst_n, failures[3], finished[3]);

  // no rise on an odd bit: the r1 of elements 2 and 4 in both backgrounds
  selftest_case #(.NAME("transition up word 14 bit 3"), .FAULT(TRANSITION), .ADDRESS(14), .BIT(3), .RISING(1),
                  .EXPECTED_FIRST(4), .EXPECTED_AGAIN(4))
    case4 (clk, rst_n, failures[4], finished[4]);

  // no fall from the power-on 1: the r0 of elements 1, 3 and 5 (solid), the r1 of 2 and 4 (0x55)
  selftest_case #(.NAME("transition down word 0 bit 6"), .FAULT(TRANSITION), .ADDRESS(0), .BIT(6), .RISING(0),
                  .EXPECTED_FIRST(5), .EXPECTED_AGAIN(5))
    case5 (clk, rst_n, failures[5], finished[5]);

  // no fall: r0 of elements 3 and 5 (solid, from the power-on 0), then 1, 3 and 5 (0x55); a later run starts at 1, so 3 and 3
  selftest_case #(.NAME("transition down word 30 bit 5"), .FAULT(TRANSITION), .ADDRESS(30), .BIT(5), .RISING(0),
                  .EXPECTED_FIRST(5), .EXPECTED_AGAIN(6))
    case6 (clk, rst_n, failures[6], finished[6]);

  // aggressor below: r0 of element 1 and r1 of 4 (solid), r1 of 2 and r0 of 5 after physical rises of bit 0 (0x55)
  selftest_case #(.NAME("inversion on rise, word 0 bit 0 to word 31 bit 1"), .FAULT(INVERSION),
                  .AGGRESSOR(0), .AGGRESSOR_BIT(0), .ADDRESS(31), .BIT(1), .RISING(1),
                  .EXPECTED_FIRST(4), .EXPECTED_AGAIN(4))
    case7 (clk, rst_n, failures[7], finished[7]);

  // aggressor above: its fall in element 2 and in element 4 is read by the victim's r0 of 3 and r1 of 4, both backgrounds
  selftest_case #(.NAME("inversion on fall, word 16 bit 5 to word 15 bit 5"), .FAULT(INVERSION),
                  .AGGRESSOR(16), .AGGRESSOR_BIT(5), .ADDRESS(15), .BIT(5), .RISING(0),
                  .EXPECTED_FIRST(4), .EXPECTED_AGAIN(4))
    case8 (clk, rst_n, failures[8], finished[8]);

  // aggressor above: only descending element 3 rises it before the victim's r0, once in each background
  selftest_case #(.NAME("idempotent rise forces 1, word 20 bit 1 to word 9 bit 3"), .FAULT(IDEMPOTENT),
                  .AGGRESSOR(20), .AGGRESSOR_BIT(1), .ADDRESS(9), .BIT(3), .VALUE(1), .RISING(1),
                  .EXPECTED_FIRST(2), .EXPECTED_AGAIN(2))
    case9 (clk, rst_n, failures[9], finished[9]);

  // aggressor above: descending element 4 (solid) and descending element 3 (0x55, both bits inverted) each fail once
  selftest_case #(.NAME("idempotent fall forces 0, word 31 bit 2 to word 1 bit 2"), .FAULT(IDEMPOTENT),
                  .AGGRESSOR(31), .AGGRESSOR_BIT(2), .ADDRESS(1), .BIT(2), .VALUE(0), .RISING(0),
                  .EXPECTED_FIRST(2), .EXPECTED_AGAIN(2))
    case10 (clk, rst_n, failures[10], finished[10]);

  // aggressor below: ascending element 1 rises it before the victim's r0, once in each background
  selftest_case #(.NAME("idempotent rise forces 1, word 3 bit 7 to word 12 bit 7"), .FAULT(IDEMPOTENT),
                  .AGGRESSOR(3), .AGGRESSOR_BIT(7), .ADDRESS(12), .BIT(7), .VALUE(1), .RISING(1),
                  .EXPECTED_FIRST(2), .EXPECTED_AGAIN(2))
    case11 (clk, rst_n, failures[11], finished[11]);

  // the pair shares one word: the later of the two reads in each of elements 1 to 4 is wrong in all 8 bits, twice
  selftest_case #(.NAME("decoder, address 31 reaches word 0"), .FAULT(DECODER), .ADDRESS(31), .ALIAS(0),
                  .EXPECTED_FIRST(64), .EXPECTED_AGAIN(64), .SATURATE(1))
    case12 (clk, rst_n, failures[12], finished[12]);

  // as above, with the block bit lost
  selftest_case #(.NAME("decoder, address 5 reaches word 21"), .FAULT(DECODER), .ADDRESS(5), .ALIAS(21),
                  .EXPECTED_FIRST(64), .EXPECTED_AGAIN(64))
    case13 (clk, rst_n, failures[13], finished[13]);

  // RESULT
  initial begin : result
    int total, waiting;

    total   = 0;
    waiting = 0;
    fork
      begin
        forever begin
          @(negedge clk);
          waiting = 0;
          for (int index = 0; index < CASES; index++)
            if (finished[index] !== 1'b1)
              waiting++;
          if (waiting == 0)
            break;
        end
      end
      #2ms;
    join_any
    disable fork;

    if (waiting != 0) begin
      total++;
      $display("FAIL bench: %0d cases did not finish", waiting);
    end
    for (int index = 0; index < CASES; index++)
      total += failures[index];
    $display("failures = %0d", total);
    $finish;
  end

endmodule
