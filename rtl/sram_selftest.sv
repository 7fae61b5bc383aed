// March C- self-test of the sram256 macro.
module sram_selftest (
  input  logic        clk,
  input  logic        rst_n,              // asynchronous, active low

  // TESTER
  input  logic        test_mode,          // high hands the macro pins to the self-test
  input  logic        start,              // rising edge begins a run
  input  logic        assist_off_mode,
  output logic        done,
  output logic        pass,
  output logic [11:0] fail_count,

  // FUNCTIONAL SIDE
  input  logic        func_cen,
  input  logic        func_wen,
  input  logic [4:0]  func_a,
  input  logic [7:0]  func_d,
  input  logic        func_assist_off,

  // MACRO PINS
  output logic        mem_cen,
  output logic        mem_wen,
  output logic [4:0]  mem_a,
  output logic [7:0]  mem_d,
  output logic        mem_assist_off,
  input  logic [7:0]  mem_q
);

  // MARCH ELEMENTS
  localparam logic [2:0] UP_W0      = 3'd0;
  localparam logic [2:0] UP_R0_W1   = 3'd1;
  localparam logic [2:0] UP_R1_W0   = 3'd2;
  localparam logic [2:0] DOWN_R0_W1 = 3'd3;
  localparam logic [2:0] DOWN_R1_W0 = 3'd4;
  localparam logic [2:0] UP_R0      = 3'd5;

  localparam logic [7:0] CHECKER = 8'h55;

  typedef enum logic [1:0] {IDLE, RUN, DRAIN, DONE} state_t;

  state_t      state;
  logic        start_seen;
  logic        mode;                      // ASSIST_OFF held through a run
  logic        background;                // 0 solid, 1 checkerboard
  logic [2:0]  element;
  logic [4:0]  step;
  logic        phase;                     // 0 first operation, 1 second

  logic        test_cen;
  logic        test_wen;
  logic [4:0]  test_a;
  logic [7:0]  test_d;
  logic        test_read;
  logic        check;
  logic [7:0]  expected;

  // OPERATION DECODE
  logic        two_operations;
  logic        is_read;
  logic        value;
  logic        descending;
  logic [4:0]  address;
  logic [7:0]  data;
  logic        last_step;
  logic        last_operation;
  logic        starting;

  always_comb begin
    two_operations = (element != UP_W0) && (element != UP_R0);
    is_read        = (element != UP_W0) && !phase;
    if (is_read)
      value = (element == UP_R1_W0) || (element == DOWN_R1_W0);
    else
      value = (element == UP_R0_W1) || (element == DOWN_R0_W1);
    descending     = (element == DOWN_R0_W1) || (element == DOWN_R1_W0);
    address        = descending ? ~step : step;
    data           = {8{value}} ^ (background ? CHECKER : 8'h00);
    last_step      = (step == 5'd31) && (phase || !two_operations);
    last_operation = last_step && (element == UP_R0) && background;
    starting       = test_mode && (state == IDLE || state == DONE) && start && !start_seen;
  end

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      start_seen <= 1'b0;
      mode       <= 1'b0;
      background <= 1'b0;
      element    <= UP_W0;
      step       <= 5'd0;
      phase      <= 1'b0;
      test_cen   <= 1'b1;
      test_wen   <= 1'b1;
      test_a     <= 5'd0;
      test_d     <= 8'd0;
      test_read  <= 1'b0;
    end else begin
      start_seen <= start;
      test_cen   <= 1'b1;
      test_wen   <= 1'b1;
      test_read  <= 1'b0;

      if (!test_mode) begin
        state <= IDLE;
      end else begin
        case (state)
          // The mode is taken only while the pins hold the macro in standby. The first access is
          // presented one clock after start, so the macro loads the new mode on an edge with CEN high.
          IDLE, DONE: begin
            mode <= assist_off_mode;
            if (starting) begin
              state      <= RUN;
              background <= 1'b0;
              element    <= UP_W0;
              step       <= 5'd0;
              phase      <= 1'b0;
            end
          end

          RUN: begin
            test_cen  <= 1'b0;
            test_wen  <= is_read;
            test_a    <= address;
            test_d    <= data;
            test_read <= is_read;

            if (two_operations && !phase) begin
              phase <= 1'b1;
            end else begin
              phase <= 1'b0;
              step  <= step + 5'd1;
              if (step == 5'd31) begin
                if (element == UP_R0) begin
                  element    <= UP_W0;
                  background <= 1'b1;
                end else begin
                  element <= element + 3'd1;
                end
              end
            end
            if (last_operation)
              state <= DRAIN;
          end

          DRAIN:
            if (!test_read && !check)
              state <= DONE;
        endcase
      end
    end
  end

  // READ CHECK
  // Q of a read taken on one edge is valid before the next, so it is compared on that edge.
  logic [3:0]  wrong_bits;
  logic [12:0] sum;

  always_comb begin
    wrong_bits = 4'd0;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      wrong_bits = wrong_bits + {3'd0, mem_q[bit_index] ^ expected[bit_index]};
    sum = {1'b0, fail_count} + {9'd0, wrong_bits};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check      <= 1'b0;
      expected   <= 8'd0;
      fail_count <= 12'd0;
    end else begin
      check    <= test_read && test_mode;
      expected <= test_d;
      if (starting)
        fail_count <= 12'd0;
      else if (check && test_mode)
        fail_count <= sum[12] ? 12'hfff : sum[11:0];
    end
  end

  assign done = (state == DONE);
  assign pass = done && (fail_count == 12'd0);

  // TEST MULTIPLEXER
  // In test mode the self-test owns the pins even when idle and holds the macro in standby, so
  // that an unknown functional side never reaches the macro and a mode change always loads.
  always_comb begin
    if (test_mode) begin
      mem_cen        = test_cen;
      mem_wen        = test_wen;
      mem_a          = test_a;
      mem_d          = test_d;
      mem_assist_off = mode;
    end else begin
      mem_cen        = func_cen;
      mem_wen        = func_wen;
      mem_a          = func_a;
      mem_d          = func_d;
      mem_assist_off = func_assist_off;
    end
  end

endmodule
