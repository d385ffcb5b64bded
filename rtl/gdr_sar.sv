// Successive-approximation trim search, MSB first, against the comparator's level.
`timescale 1ns / 1ps

module gdr_sar #(
    parameter int SETTLE = 10  // clocks a trial is held, 50 us at the tester's 200 kHz; the comparator sees SETTLE - 2 of them
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tml,
    input  logic       start,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       done
);

  localparam logic [5:0] MID = 6'b100000;
  localparam int COUNT_BITS = $clog2(SETTLE);

  logic       clear_n;
  logic [1:0] reset_sync;
  logic       reset_n;
  logic [2:0] start_sync;
  logic [1:0] cmp_sync;
  logic       start_edge;
  logic       busy;
  logic [2:0] bit_index;
  logic [COUNT_BITS-1:0] count;

  // RESET
  // RSTN or TM low clears every flop at once. The release passes two flops, so that the
  // search leaves reset just after a clock edge and never on one.
  assign clear_n = rst_n & tml;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // SYNCHRONISERS
  // The start chain leaves reset high, so a START already high when TM rises starts nothing.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_sync <= '1;
      cmp_sync   <= '0;
    end else begin
      start_sync <= {start_sync[1:0], start};
      cmp_sync   <= {cmp_sync[0], cmp};
    end

  assign start_edge = start_sync[1] & ~start_sync[2];

  // SEARCH
  // cmp high means the output is above VTRIM: the trial bit is dropped.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code      <= MID;
      done      <= 1'b0;
      busy      <= 1'b0;
      bit_index <= 3'd5;
      count     <= '0;
    end else if (start_edge) begin
      code      <= MID;
      done      <= 1'b0;
      busy      <= 1'b1;
      bit_index <= 3'd5;
      count     <= '0;
    end else if (busy) begin
      if (count == COUNT_BITS'(SETTLE - 1)) begin
        count <= '0;
        code[bit_index] <= ~cmp_sync[1];
        if (bit_index == 3'd0) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else begin
          code[bit_index-1] <= 1'b1;
          bit_index <= bit_index - 3'd1;
        end
      end else begin
        count <= count + 1'b1;
      end
    end

endmodule
