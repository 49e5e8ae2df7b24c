// seq_tb: sequencer self-checking bench
`timescale 1ns / 1ps

// Runs rtl/seq.sv against analog_model with the cases of a parameter file (+parameters=PATH),
// written by tb/logic.py with the Python model's Vd table, comparator offset and noise and the
// expected c1, c2 and N of each case. Records, one a line group:
//   lsb VOLTS
//   normal COUNT CODE ...                       normal-mode codes, B one clock after CODE
//   case KIND NAME VOS NOISE VALID_NS REPEATS AT SEED C1 C2 N C0
//   VD0 .. VD63                                 volts
//   end CASES
// KIND is search (exact c1, c2, N), noisy (within one code), abort (TEST low at AT, then a fresh
// search) or reset (RST_N low at AT, then a fresh search). AT counts strobes: 0 is the first
// settle slot, 1..12 the strobe of that decision, 13 the hold after DONE.
module seq_tb;

  localparam real PERIOD = 100.0;  // 10 MHz: 8 clocks give the DAC its 0.8 us
  localparam int SETTLE_CLOCKS = 8;
  localparam int SLOT = 10;
  localparam int STROBES = 12;
  localparam int TIMEOUT = 400;  // clocks; a search takes about 155
  localparam int HOLD_CLOCKS = 20;
  localparam int ABORT_CLOCKS = 3;  // two synchroniser stages and the state register
  localparam logic [5:0] TEST_CODE = 6'd45;  // CODE in test mode: TSEL = 1

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b0;
  logic [5:0] code = 6'd0;
  logic cmpq;
  logic [5:0] b;
  logic swap, cmpclk, ten, done;
  logic [1:0] tsel;
  logic [5:0] null_code;

  seq sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .test(test),
      .code(code),
      .cmpq(cmpq),
      .b(b),
      .swap(swap),
      .cmpclk(cmpclk),
      .ten(ten),
      .tsel(tsel),
      .null_code(null_code),
      .done(done)
  );

  analog_model analog (
      .b(b),
      .swap(swap),
      .cmpclk(cmpclk),
      .cmpq(cmpq)
  );

  always #(PERIOD / 2) clk = ~clk;

  // count and print each check
  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (ok) $display("pass  %s", what);
    else begin
      failures++;
      $display("FAIL  %s", what);
    end
  endtask

  // watch the strobes: settling before each, a settle slot before each pass, width, order
  realtime b_changed = 0.0;
  realtime swap_changed = 0.0;
  realtime watch_began = 0.0;
  realtime strobe_rose = 0.0;
  int strobes = 0;
  int swapped = 0;
  int unsettled = 0;
  int unslotted = 0;
  int out_of_order = 0;
  int wrong_width = 0;

  always @(b) b_changed = $realtime;
  always @(swap) swap_changed = $realtime;

  always @(posedge cmpclk) begin
    strobes++;
    if (swap) swapped++;
    else if (swapped > 0) out_of_order++;
    if ($realtime - b_changed < SETTLE_CLOCKS * PERIOD - 1.0
        || $realtime - swap_changed < SETTLE_CLOCKS * PERIOD - 1.0)
      unsettled++;
    if ($realtime - watch_began < (SLOT + SETTLE_CLOCKS) * PERIOD - 1.0
        || $realtime - swap_changed < (SLOT + SETTLE_CLOCKS) * PERIOD - 1.0)
      unslotted++;
    strobe_rose = $realtime;
  end

  always @(negedge cmpclk)
    if ($realtime - strobe_rose < PERIOD - 1.0 || $realtime - strobe_rose > PERIOD + 1.0)
      wrong_width++;

  // trace NULL: every value it shows, in order
  int trace[0:15];
  int trace_length = 0;

  always @(null_code)
    if (trace_length < 16) begin
      trace[trace_length] = null_code;
      trace_length++;
    end

  // read NULL as a tester does: at SWAP rising, in the clock before DONE, after DONE
  int c1_read = -1;
  int c2_read = -1;
  int null_last = -1;

  always @(posedge swap) begin
    #1;
    c1_read = null_code;
  end

  always @(negedge clk) null_last = null_code;
  always @(posedge done) c2_read = null_last;

  task automatic begin_watch();
    strobes = 0;
    swapped = 0;
    unsettled = 0;
    unslotted = 0;
    watch_began = $realtime;
    out_of_order = 0;
    wrong_width = 0;
    trace[0] = null_code;
    trace_length = 1;
    c1_read = -1;
    c2_read = -1;
  endtask

  function automatic bit at_reset_values();
    return b === 6'd32 && swap === 1'b0 && cmpclk === 1'b0 && ten === 1'b0 && tsel === 2'd0
        && null_code === 6'd0 && done === 1'b0;
  endfunction

  // NULL is valid only with DONE, and not judged in normal mode
  function automatic bit in_normal_mode();
    return b === code && swap === 1'b0 && cmpclk === 1'b0 && ten === 1'b0 && done === 1'b0;
  endfunction

  function automatic string outputs();
    return $sformatf("B %0d SWAP %b CMPCLK %b TEN %b TSEL %0d NULL %0d DONE %b", b, swap, cmpclk, ten,
                     tsel, null_code, done);
  endfunction

  // wait for DONE, at most TIMEOUT clocks
  task automatic wait_done(output bit finished);
    int clocks;
    clocks = 0;
    while (done !== 1'b1 && clocks < TIMEOUT) begin
      @(posedge clk);
      #1;
      clocks++;
    end
    finished = (done === 1'b1);
  endtask

  // wait for a point of the search: 0 settle, 1..12 a strobe, 13 the hold
  task automatic wait_point(input int at, output bit reached);
    int clocks;
    bit finished;
    clocks = 0;
    reached = 1'b0;
    if (at == 0) begin
      repeat (5) @(posedge clk);
      reached = 1'b1;
    end else if (at <= STROBES) begin
      while (strobes < at && clocks < TIMEOUT) begin
        @(posedge clk);
        #1;
        clocks++;
      end
      reached = (strobes == at);
    end else begin
      wait_done(finished);
      repeat (5) @(posedge clk);
      reached = finished;
    end
    #30;
  endtask

  // compress runs of a value
  function automatic string sequence_of(input int first, input int second, input int third, input int fourth);
    string text;
    int values[0:3];
    int last;
    values[0] = first;
    values[1] = second;
    values[2] = third;
    values[3] = fourth;
    text = "";
    last = -1;
    for (int i = 0; i < 4; i++)
      if (values[i] != last) begin
        text = {text, $sformatf(" %0d", values[i])};
        last = values[i];
      end
    return text;
  endfunction

  function automatic string traced();
    string text;
    text = "";
    for (int i = 0; i < trace_length; i++) text = {text, $sformatf(" %0d", trace[i])};
    return text;
  endfunction

  // check a finished search against its reference
  task automatic check_search(input string label, input bit finished, input bit noisy, input int c1_ref,
                              input int c2_ref, input int n_ref, input real c0, output int n);
    int c1, c2;
    real error;
    bit ok;
    logic [5:0] b_held, null_held;
    int strobes_held;

    if (!finished) begin
      check(1'b0, $sformatf("%s: no DONE within %0d clocks; %s", label, TIMEOUT, outputs()));
      n = -1;
      return;
    end
    c1 = c1_read;
    c2 = c2_read;
    n = null_code;
    error = n - c0;
    if (noisy) begin
      ok = c1 >= c1_ref - 1 && c1 <= c1_ref + 1 && c2 >= c2_ref - 1 && c2 <= c2_ref + 1
          && error >= -1.0 && error <= 1.0;
      check(ok, $sformatf("%s: c1 %0d c2 %0d N %0d, N - c0 %.2f (noise off: %0d %0d %0d)", label, c1, c2, n,
                          error, c1_ref, c2_ref, n_ref));
    end else begin
      ok = c1 == c1_ref && c2 == c2_ref && n == n_ref;
      check(ok, $sformatf("%s: c1 %0d c2 %0d N %0d (expected %0d %0d %0d)", label, c1, c2, n, c1_ref, c2_ref,
                          n_ref));
    end

    // NULL shows c1, then c2, then N, and nothing else after its value at the start
    check(sequence_of(trace[0], c1, c2, n) == traced(),
          $sformatf("%s: NULL sequence%s (expected%s)", label, traced(), sequence_of(trace[0], c1, c2, n)));

    // twelve strobes on a settled DAC, six in each swap state, each pass after a settle slot
    ok = strobes == STROBES && swapped == STROBES / 2 && out_of_order == 0 && unsettled == 0 && unslotted == 0
        && wrong_width == 0;
    check(ok, $sformatf({"%s: strobes %0d, swapped %0d, out of order %0d, unsettled %0d, ",
                         "without settle slot %0d, wrong width %0d"},
                        label, strobes, swapped, out_of_order, unsettled, unslotted, wrong_width));

    // DONE with B = N, TEN high, TSEL = CODE[1:0]; all held
    ok = b === n && ten === 1'b1 && tsel === TEST_CODE[1:0] && cmpclk === 1'b0;
    b_held = b;
    null_held = null_code;
    strobes_held = strobes;
    repeat (HOLD_CLOCKS) begin
      @(posedge clk);
      #1;
      ok &= b === b_held && null_code === null_held && done === 1'b1 && ten === 1'b1;
    end
    ok &= strobes == strobes_held;
    check(ok, $sformatf("%s: DONE holds %0d clocks; %s", label, HOLD_CLOCKS, outputs()));
  endtask

  // drop TEST: normal mode within the synchroniser's clocks
  task automatic leave_test(input string label);
    @(negedge clk);
    test = 1'b0;
    code = TEST_CODE ^ 6'd63;
    repeat (ABORT_CLOCKS) @(posedge clk);
    #1;
    check(in_normal_mode(), $sformatf("%s: normal mode %0d clocks after TEST falls; %s", label, ABORT_CLOCKS,
                                      outputs()));
    repeat (2) @(posedge clk);
  endtask

  // raise TEST from normal mode
  task automatic enter_test();
    @(negedge clk);
    code = TEST_CODE;
    begin_watch();
    test = 1'b1;
  endtask

  // normal mode: B follows CODE one clock late
  task automatic check_normal(input int value);
    logic [5:0] previous;
    bit ok;
    @(negedge clk);
    previous = b;
    code = 6'(value);
    #(PERIOD / 2 - 1.0);
    ok = b === previous;
    @(posedge clk);
    #1;
    ok &= b === 6'(value) && tsel === 2'(value) && swap === 1'b0 && cmpclk === 1'b0 && ten === 1'b0
        && done === 1'b0;
    check(ok, $sformatf("normal: CODE %0d gives B one clock later; %s", value, outputs()));
  endtask

  // run the cases of the parameter file
  string path;
  string word;
  string kind;
  string name;
  string label;
  integer parameter_file;
  integer count;
  real lsb;
  real vos;
  real noise;
  real valid_ns;
  real value;
  real c0;
  int repeats;
  int at;
  integer seed;
  int c1_ref;
  int c2_ref;
  int n_ref;
  int n;
  int spread[0:63];
  string shares;
  int cases_run = 0;
  int cases_written;
  int codes;
  int normal_code;
  bit finished;
  bit reached;
  bit was_high;

  initial begin
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "seq_tb: no +parameters=PATH");
    parameter_file = $fopen(path, "r");
    if (parameter_file == 0) $fatal(1, "seq_tb: can't open %s", path);

    // reset at power-up, then release on the clock
    repeat (3) @(posedge clk);
    #30;
    check(at_reset_values(), $sformatf("power-up reset: %s", outputs()));
    rst_n = 1'b1;
    #1;
    check(at_reset_values(), $sformatf("reset release waits for a clock edge: %s", outputs()));
    repeat (4) @(posedge clk);

    forever begin
      count = $fscanf(parameter_file, "%s", word);
      if (count != 1) $fatal(1, "seq_tb: %s ends before its 'end' record", path);
      if (word == "end") begin
        if ($fscanf(parameter_file, "%d", cases_written) != 1) $fatal(1, "seq_tb: unreadable 'end' record");
        break;
      end else if (word == "lsb") begin
        if ($fscanf(parameter_file, "%f", lsb) != 1) $fatal(1, "seq_tb: unreadable 'lsb' record");
      end else if (word == "normal") begin
        if ($fscanf(parameter_file, "%d", codes) != 1)
          $fatal(1, "seq_tb: unreadable 'normal' record");
        for (int i = 0; i < codes; i++) begin
          if ($fscanf(parameter_file, "%d", normal_code) != 1)
            $fatal(1, "seq_tb: unreadable normal-mode code");
          check_normal(normal_code);
        end
      end else if (word == "case") begin
        count = $fscanf(parameter_file, "%s %s %f %f %f %d %d %d %d %d %d %f", kind, name, vos, noise,
                        valid_ns, repeats, at, seed, c1_ref, c2_ref, n_ref, c0);
        if (count != 12) $fatal(1, "seq_tb: unreadable case record (%0d fields)", count);
        for (int i = 0; i < 64; i++) begin
          if ($fscanf(parameter_file, "%f", value) != 1)
            $fatal(1, "seq_tb: case %s: unreadable Vd of code %0d", name, i);
          analog.set_vd(i, value);
        end
        analog.set_comparator(vos, noise, valid_ns, seed);
        $display("case %s %s: Vos %.1f uV (%.2f LSB), noise %.1f uV rms, latch valid %.0f ns, c0 %.2f", kind,
                 name, vos * 1e6, vos / lsb, noise * 1e6, valid_ns, c0);

        if (kind == "search" || kind == "noisy") begin
          for (int code = 0; code < 64; code++) spread[code] = 0;
          for (int i = 0; i < repeats; i++) begin
            // Icarus drops a string ternary's value here: build the label in steps
            label = $sformatf("%s %s", kind, name);
            if (repeats > 1) label = $sformatf("%s #%0d", label, i + 1);
            enter_test();
            wait_done(finished);
            check_search(label, finished, kind == "noisy", c1_ref, c2_ref, n_ref, c0, n);
            if (n >= 0 && n < 64) spread[n]++;
            leave_test(label);
          end
          // show the spread of N
          if (kind == "noisy") begin
            shares = "";
            for (int code = 0; code < 64; code++)
              if (spread[code] > 0) begin
                if (shares != "") shares = {shares, ","};
                shares = {shares, $sformatf(" %0d in %0d", code, spread[code])};
              end
            $display("noisy %s: N%s of %0d searches", name, shares, repeats);
          end
        end else if (kind == "abort") begin
          label = $sformatf("abort %s at %0d", name, at);
          enter_test();
          wait_point(at, reached);
          check(reached, $sformatf("%s: search reached the abort point; %s", label, outputs()));
          leave_test(label);
          repeat (4) @(posedge clk);
          enter_test();
          wait_done(finished);
          check_search({label, ", fresh search"}, finished, 1'b0, c1_ref, c2_ref, n_ref, c0, n);
          leave_test(label);
        end else if (kind == "reset") begin
          label = $sformatf("reset %s at %0d", name, at);
          enter_test();
          wait_point(at, reached);
          was_high = cmpclk === 1'b1;
          rst_n = 1'b0;
          #1;
          check(reached && at_reset_values() && (was_high || at == 0 || at > STROBES),
                $sformatf("%s: reset values at once (CMPCLK was %b); %s", label, was_high, outputs()));
          repeat (3) @(posedge clk);
          #30;
          check(at_reset_values(), $sformatf("%s: reset values held, TEST high, clock running; %s", label,
                                             outputs()));
          rst_n = 1'b1;
          begin_watch();
          #1;
          check(at_reset_values(), $sformatf("%s: release waits for a clock edge; %s", label, outputs()));
          wait_done(finished);
          check_search({label, ", fresh search"}, finished, 1'b0, c1_ref, c2_ref, n_ref, c0, n);
          leave_test(label);
        end else $fatal(1, "seq_tb: unknown case kind '%s'", kind);
        cases_run++;
      end else $fatal(1, "seq_tb: unknown record '%s'", word);
    end

    $fclose(parameter_file);
    if (cases_run != cases_written)
      $fatal(1, "seq_tb: ran %0d cases of %0d", cases_run, cases_written);
    $display("cases run %0d, checks %0d", cases_run, checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
