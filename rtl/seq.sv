// seq: null-search sequencer
`timescale 1ns / 1ps

module seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic [5:0] code,
    input  logic       cmpq,
    output logic [5:0] b,
    output logic       swap,
    output logic       cmpclk,
    output logic       ten,
    output logic [1:0] tsel,
    output logic [5:0] null_code,
    output logic       done
);

  localparam logic [5:0] MID = 6'd32;
  localparam int SLOT = 10;
  localparam int STROBE = 8;

  typedef enum logic [2:0] {
    NORMAL,
    SETTLE,
    SEARCH,
    SHOW,
    HOLD
  } state_t;

  // reset: asserts at once, releases on clk
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  wire rst_q = rst_sync[1];

  // test request: two-stage synchroniser
  logic [1:0] test_sync;
  always_ff @(posedge clk or negedge rst_q)
    if (!rst_q) test_sync <= 2'b00;
    else test_sync <= {test_sync[0], test};
  wire test_q = test_sync[1];

  state_t state;
  logic [3:0] tick;
  logic [2:0] bit_index;
  logic [5:0] trial;
  logic [5:0] first;
  logic [5:0] code_q;

  wire slot_end = (tick == 4'(SLOT - 1));
  wire keep = (cmpq == swap);
  wire [5:0] decided = keep ? trial : trial & ~(6'd1 << bit_index);
  // nearest code to the mean crossing, (c1 + c2 + 2) / 2, clamped: 63 + 63 must not wrap to 0
  wire [7:0] sum = {2'b00, first} + {2'b00, decided} + 8'd2;
  wire [6:0] mean = sum[7:1];
  wire [5:0] nearest = mean[6] ? 6'd63 : mean[5:0];

  always_ff @(posedge clk or negedge rst_q)
    if (!rst_q) code_q <= 6'd0;
    else code_q <= code;

  assign tsel = code_q[1:0];

  always_ff @(posedge clk or negedge rst_q) begin
    if (!rst_q) begin
      state <= NORMAL;
      tick <= 4'd0;
      bit_index <= 3'd5;
      trial <= MID;
      first <= 6'd0;
      b <= MID;
      swap <= 1'b0;
      cmpclk <= 1'b0;
      null_code <= 6'd0;
      done <= 1'b0;
      ten <= 1'b0;
    end else if (!test_q) begin
      // normal mode, and abort of a search
      state <= NORMAL;
      tick <= 4'd0;
      b <= code;
      swap <= 1'b0;
      cmpclk <= 1'b0;
      null_code <= 6'd0;
      done <= 1'b0;
      ten <= 1'b0;
    end else begin
      case (state)
        NORMAL: begin
          state <= SETTLE;
          tick <= 4'd0;
          trial <= MID;
          b <= MID;
          swap <= 1'b0;
        end

        SETTLE: begin
          tick <= slot_end ? 4'd0 : tick + 4'd1;
          cmpclk <= 1'b0;
          if (slot_end) begin
            state <= SEARCH;
            bit_index <= 3'd5;
            trial <= MID;
            b <= MID;
          end
        end

        SEARCH: begin
          tick <= slot_end ? 4'd0 : tick + 4'd1;
          cmpclk <= (tick == 4'(STROBE - 1));
          if (slot_end) begin
            if (bit_index != 3'd0) begin
              // next trial: keep or drop this bit, try the next one down
              bit_index <= bit_index - 3'd1;
              trial <= decided | (6'd1 << (bit_index - 3'd1));
              b <= decided | (6'd1 << (bit_index - 3'd1));
            end else if (!swap) begin
              // end of pass 1: show c1, start pass 2 with the inputs swapped
              first <= decided;
              null_code <= decided;
              state <= SETTLE;
              swap <= 1'b1;
              trial <= MID;
              b <= MID;
            end else begin
              // end of pass 2: show c2 for a slot, with N ready
              null_code <= decided;
              trial <= nearest;
              state <= SHOW;
            end
          end
        end

        SHOW: begin
          tick <= slot_end ? 4'd0 : tick + 4'd1;
          if (slot_end) begin
            null_code <= trial;
            b <= trial;
            state <= HOLD;
            done <= 1'b1;
            ten <= 1'b1;
          end
        end

        HOLD: begin
          // N and DONE stay until test falls
        end

        default: state <= NORMAL;
      endcase
    end
  end

endmodule
