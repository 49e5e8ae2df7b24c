// reset_tb: sequencer outputs after reset
`timescale 1ns / 1ps

// Four copies of rtl/seq.sv start from power-up (every register unknown) with the clock running,
// then take RST_N low and high again:
//   known:   TEST, CODE and CMPQ known throughout;
//   unknown: TEST, CODE and CMPQ unknown until reset is held, known before its release;
//   cmpq:    TEST low and CODE known, CMPQ unknown throughout (normal mode does not read it);
//   code:    TEST low, CODE unknown throughout: B and TSEL follow CODE, the other 10 bits must not.
// A fifth, TEST unknown after release, shows how far an unknown TEST spreads; it is a note, not
// counted, since the synchroniser passes it to the state. The figure is the number of output
// bits (18 a copy) found unknown at any check of the four counted copies.
// Icarus takes the else branch of an if on an unknown condition, so an unknown TEST or reset
// synchroniser can leave the outputs known here where gates would not: this test finds unknowns
// that reset fails to clear, but a pass does not prove that an unknown input stays contained.
module reset_tb;

  localparam real PERIOD = 100.0;
  localparam logic [5:0] CODE = 6'd45;

  logic clk = 1'b0;
  logic rst_n = 1'b1;

  always #(PERIOD / 2) clk = ~clk;

  // inputs of each copy
  logic test_known = 1'b0, test_unknown = 1'bx, test_cmpq = 1'b0, test_code = 1'b0, test_late = 1'b0;
  logic [5:0] code_known = CODE, code_unknown = 6'bx, code_cmpq = CODE, code_code = 6'bx, code_late = CODE;
  logic cmpq_known = 1'b0, cmpq_unknown = 1'bx, cmpq_cmpq = 1'bx, cmpq_code = 1'b0, cmpq_late = 1'b0;

  // outputs of each copy: {b, swap, cmpclk, ten, tsel, null_code, done}
  wire [17:0] out_known, out_unknown, out_cmpq, out_code, out_late;

  seq known (
      .clk(clk), .rst_n(rst_n), .test(test_known), .code(code_known), .cmpq(cmpq_known),
      .b(out_known[17:12]), .swap(out_known[11]), .cmpclk(out_known[10]), .ten(out_known[9]),
      .tsel(out_known[8:7]), .null_code(out_known[6:1]), .done(out_known[0])
  );

  seq unknown (
      .clk(clk), .rst_n(rst_n), .test(test_unknown), .code(code_unknown), .cmpq(cmpq_unknown),
      .b(out_unknown[17:12]), .swap(out_unknown[11]), .cmpclk(out_unknown[10]), .ten(out_unknown[9]),
      .tsel(out_unknown[8:7]), .null_code(out_unknown[6:1]), .done(out_unknown[0])
  );

  seq cmpq_x (
      .clk(clk), .rst_n(rst_n), .test(test_cmpq), .code(code_cmpq), .cmpq(cmpq_cmpq),
      .b(out_cmpq[17:12]), .swap(out_cmpq[11]), .cmpclk(out_cmpq[10]), .ten(out_cmpq[9]),
      .tsel(out_cmpq[8:7]), .null_code(out_cmpq[6:1]), .done(out_cmpq[0])
  );

  seq code_x (
      .clk(clk), .rst_n(rst_n), .test(test_code), .code(code_code), .cmpq(cmpq_code),
      .b(out_code[17:12]), .swap(out_code[11]), .cmpclk(out_code[10]), .ten(out_code[9]),
      .tsel(out_code[8:7]), .null_code(out_code[6:1]), .done(out_code[0])
  );

  seq late (
      .clk(clk), .rst_n(rst_n), .test(test_late), .code(code_late), .cmpq(cmpq_late),
      .b(out_late[17:12]), .swap(out_late[11]), .cmpclk(out_late[10]), .ten(out_late[9]),
      .tsel(out_late[8:7]), .null_code(out_late[6:1]), .done(out_late[0])
  );

  // B and TSEL: the bits that follow CODE in normal mode
  localparam logic [17:0] FOLLOW_CODE = {6'b111111, 3'b000, 2'b11, 6'b000000, 1'b0};

  logic [17:0] seen_known = '0, seen_unknown = '0, seen_cmpq = '0, seen_code = '0;

  function automatic logic [17:0] unknown_bits(input logic [17:0] outputs);
    logic [17:0] mask;
    for (int i = 0; i < 18; i++) mask[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
    return mask;
  endfunction

  function automatic int ones(input logic [17:0] mask);
    int count;
    count = 0;
    for (int i = 0; i < 18; i++) count += mask[i];
    return count;
  endfunction

  function automatic string named(input logic [17:0] mask);
    string names[0:17];
    string text;
    names = '{"done", "null0", "null1", "null2", "null3", "null4", "null5", "tsel0", "tsel1", "ten",
              "cmpclk", "swap", "b0", "b1", "b2", "b3", "b4", "b5"};
    text = "";
    for (int i = 17; i >= 0; i--) if (mask[i]) text = {text, " ", names[i]};
    if (text == "") text = " none";
    return text;
  endfunction

  // check one copy at one point
  task automatic check_copy(input string copy, input string point, input logic [17:0] outputs,
                            input logic [17:0] allowed, inout logic [17:0] seen);
    logic [17:0] mask;
    mask = unknown_bits(outputs) & ~allowed;
    seen |= mask;
    $display("%s  %s, %s: %0d unknown bits:%s", mask == 0 ? "pass" : "FAIL", copy, point, ones(mask),
             named(mask));
  endtask

  task automatic check_all(input string point);
    check_copy("known inputs", point, out_known, '0, seen_known);
    check_copy("inputs unknown before release", point, out_unknown, '0, seen_unknown);
    check_copy("CMPQ unknown", point, out_cmpq, '0, seen_cmpq);
    check_copy("CODE unknown, B and TSEL excepted", point, out_code, FOLLOW_CODE, seen_code);
  endtask

  initial begin
    // run from power-up, reset not yet asserted
    repeat (3) @(posedge clk);
    #30;
    $display("note  before reset, known inputs:%s unknown", named(unknown_bits(out_known)));
    $display("note  before reset, unknown inputs:%s unknown", named(unknown_bits(out_unknown)));

    // assert reset between clock edges
    rst_n = 1'b0;
    #1;
    check_all("reset asserted, before a clock edge");
    repeat (3) @(posedge clk);
    #30;
    check_all("reset held 3 clocks");

    // make the inputs known, then release between clock edges
    test_unknown = 1'b0;
    code_unknown = CODE;
    cmpq_unknown = 1'b0;
    #10;
    rst_n = 1'b1;
    #1;
    check_all("released, before a clock edge");
    repeat (6) @(posedge clk);
    #1;
    check_all("6 clocks after release");

    // test mode in the copy with known inputs
    @(negedge clk);
    test_known = 1'b1;
    repeat (40) @(posedge clk);
    #1;
    check_copy("known inputs", "40 clocks into test mode", out_known, '0, seen_known);

    // spread of an unknown TEST after release
    @(negedge clk);
    test_late = 1'bx;
    repeat (4) @(posedge clk);
    #1;
    $display("note  TEST unknown 4 clocks after release:%s unknown", named(unknown_bits(out_late)));

    $display("reset_unknowns = %0d",
             ones(seen_known) + ones(seen_unknown) + ones(seen_cmpq) + ones(seen_code));
    $finish;
  end

endmodule
