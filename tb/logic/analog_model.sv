// analog_model: DAC, comparator and latch
`timescale 1ns / 1ps

// Vd = OUTP - OUTN from a 64-entry table. The comparator takes INA = OUTP, INB = OUTN (swapped
// when SWAP is high) and gives Q = 1 when INA + offset + noise > INB, deciding on CMPCLK's rising
// edge. The SR latch holds each decision until the next one; it shows the new decision only
// valid_ns after CMPCLK rises, and the complement of it before then, so that a sequencer that
// reads the latch inside that window reads a wrong bit.
module analog_model (
    input  logic [5:0] b,
    input  logic       swap,
    input  logic       cmpclk,
    output logic       cmpq
);

  real vd[0:63];
  real vos = 0.0;
  real noise = 0.0;
  real valid_ns = 2.0;
  integer seed = 1;

  initial cmpq = 1'b0;

  task automatic set_vd(input int code, input real value);
    vd[code] = value;
  endtask

  task automatic set_comparator(input real offset, input real rms, input real delay, input integer start);
    vos = offset;
    noise = rms;
    valid_ns = delay;
    seed = start;
  endtask

  // decide on the strobe, then latch
  always @(posedge cmpclk) begin : strobe
    real difference;
    real sample;
    logic decision;
    difference = swap ? -vd[b] : vd[b];
    // $dist_normal returns integers: draw in millionths of the rms
    sample = (noise > 0.0) ? noise * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
    decision = (difference + vos + sample > 0.0);
    cmpq = ~decision;
    #(valid_ns) cmpq = decision;
  end

endmodule
