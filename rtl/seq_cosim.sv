// seq_cosim: d_cosim wrapper
`timescale 1ns / 1ps

// One input and one output vector: ngspice maps a vector's first node to its top bit, so the
// deck lists [clk rst_n test cmpq code5 .. code0] and [b5 .. b0 swap cmpclk ten tsel1 tsel0
// null5 .. null0 done].
module seq_cosim (
    input  logic [9:0]  pins_in,
    output logic [17:0] pins_out
);

  logic [5:0] b;
  logic [5:0] null_code;
  logic [1:0] tsel;
  logic swap, cmpclk, ten, done;

  seq core (
      .clk(pins_in[9]),
      .rst_n(pins_in[8]),
      .test(pins_in[7]),
      .cmpq(pins_in[6]),
      .code(pins_in[5:0]),
      .b(b),
      .swap(swap),
      .cmpclk(cmpclk),
      .ten(ten),
      .tsel(tsel),
      .null_code(null_code),
      .done(done)
  );

  assign pins_out = {b, swap, cmpclk, ten, tsel, null_code, done};

endmodule
