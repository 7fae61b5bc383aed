`timescale 1ns / 1ps

module reset_tb;

  logic        clk, rst_n;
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

  // OUTPUT BITS
  localparam int WIDTH = 30;

  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown;
  string            names [WIDTH];

  assign outputs = {done, pass, fail_count, mem_cen, mem_wen, mem_a, mem_d, mem_assist_off};

  initial begin
    int index;

    index = WIDTH - 1;
    names[index--] = "done";
    names[index--] = "pass";
    for (int bit_index = 11; bit_index >= 0; bit_index--)
      names[index--] = $sformatf("fail_count[%0d]", bit_index);
    names[index--] = "mem_cen";
    names[index--] = "mem_wen";
    for (int bit_index = 4; bit_index >= 0; bit_index--)
      names[index--] = $sformatf("mem_a[%0d]", bit_index);
    for (int bit_index = 7; bit_index >= 0; bit_index--)
      names[index--] = $sformatf("mem_d[%0d]", bit_index);
    names[index--] = "mem_assist_off";
  end

  task automatic sample(input string when);
    for (int index = 0; index < WIDTH; index++)
      if ($isunknown(outputs[index])) begin
        if (!unknown[index])
          $display("UNKNOWN %0s %0s", names[index], when);
        unknown[index] = 1'b1;
      end
  endtask

  // POWER-ON
  // The tester drives its own pins from power-on. The functional side and the macro's Q may be
  // unknown until their own logic is reset or read, so they stay X throughout.
  initial begin
    unknown         = '0;
    clk             = 1'b0;
    rst_n           = 1'bx;
    test_mode       = 1'b1;
    start           = 1'b0;
    assist_off_mode = 1'b0;
    func_cen        = 1'bx;
    func_wen        = 1'bx;
    func_a          = 'x;
    func_d          = 'x;
    func_assist_off = 1'bx;
    mem_q           = 'x;

    #1 rst_n = 1'b0;
    #9 sample("in reset");
    rst_n = 1'b1;
    #5 sample("after reset, before any clock");

    repeat (4) begin
      #5 clk = 1'b1;
      #5 sample("on an idle clock");
      #5 clk = 1'b0;
      #5;
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
