`timescale 1ns / 1ps

// FAULT CODES
package memory_faults;
  localparam int NONE       = 0;
  localparam int STUCK      = 1;
  localparam int TRANSITION = 2;
  localparam int INVERSION  = 3;     // aggressor change inverts the victim
  localparam int IDEMPOTENT = 4;     // aggressor change forces the victim to VALUE
  localparam int DECODER    = 5;
endpackage

module memory_model
  import memory_faults::*;
#(
  parameter int       FAULT         = 0,     // one of the fault codes below
  parameter int       ADDRESS       = 0,     // faulty cell, or the victim of a coupling fault
  parameter int       BIT           = 0,
  parameter bit       VALUE         = 0,     // stuck value, or the value an idempotent coupling forces
  parameter bit       RISING        = 1,     // transition fault or aggressor on a 0 to 1 change
  parameter int       AGGRESSOR     = 0,
  parameter int       AGGRESSOR_BIT = 0,
  parameter int       ALIAS         = 0,     // word that a decoder fault reaches instead of ADDRESS
  parameter bit [7:0] INITIAL       = 8'h55, // content of every word at power-on
  parameter time      Q_DELAY       = 16ns     // CLK to Q, about the read access at ss, 0 C
) (
  input  logic       CLK,
  input  logic       CEN,
  input  logic       WEN,
  input  logic [4:0] A,
  input  logic [7:0] D,
  input  logic       ASSIST_OFF,
  output logic [7:0] Q
);

  logic [7:0] memory [0:31];
  logic       aor;                  // ASSIST_OFF register
  int         accesses;
  int         mode_violations;      // ASSIST_OFF changed on an edge that captured CEN low
  int         unknown_pins;         // an access captured an unknown pin

  initial begin
    for (int word = 0; word < 32; word++)
      memory[word] = INITIAL;
    aor             = 1'b0;
    accesses        = 0;
    mode_violations = 0;
    unknown_pins    = 0;
    Q               = 8'hxx;
  end

  function automatic logic [7:0] stored(input logic [7:0] word, input int address);
    stored = word;
    if (FAULT == STUCK && address == ADDRESS)
      stored[BIT] = VALUE;
  endfunction

  // ACCESS
  always @(posedge CLK) begin : access
    int         target;
    logic [7:0] old_word, new_word;

    if ($isunknown(CEN)) begin
      unknown_pins++;
    end else if (CEN) begin
      aor <= ASSIST_OFF;
    end else begin
      accesses++;
      if ($isunknown({WEN, A, ASSIST_OFF}) || (!WEN && $isunknown(D)))
        unknown_pins++;
      if (ASSIST_OFF !== aor)
        mode_violations++;

      target = A;
      if (FAULT == DECODER && A == ADDRESS)
        target = ALIAS;

      if (WEN) begin
        Q <= #Q_DELAY stored(memory[target], target);
      end else begin
        old_word = stored(memory[target], target);
        new_word  = D;
        if (FAULT == TRANSITION && target == ADDRESS && old_word[BIT] == !RISING && D[BIT] == RISING)
          new_word[BIT] = old_word[BIT];
        memory[target] = stored(new_word, target);

        if ((FAULT == INVERSION || FAULT == IDEMPOTENT) && target == AGGRESSOR
            && old_word[AGGRESSOR_BIT] == !RISING && memory[target][AGGRESSOR_BIT] == RISING) begin
          if (FAULT == INVERSION)
            memory[ADDRESS][BIT] = !memory[ADDRESS][BIT];
          else
            memory[ADDRESS][BIT] = VALUE;
        end
      end
    end
  end

endmodule
