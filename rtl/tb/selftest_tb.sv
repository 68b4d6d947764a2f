// Self-checking testbench of the self-test logic, with DOUT played from stream files.
`timescale 1ns / 1ps

module selftest_tb;

  // ---- TIMING AND STREAMS ----
  localparam realtime HALF_PERIOD = 97.65625ns;  // 5.12 MHz
  localparam realtime DOUT_DELAY = 20ns;  // DOUT valid after CLK falls
  localparam realtime PIN_SKEW = 31ns;  // tester pins change between clock edges
  localparam int SETTLE_CYCLES = 64;
  localparam int COUNT_CYCLES = 4096;
  localparam int STREAM_BITS = SETTLE_CYCLES + COUNT_CYCLES + 32;
  localparam int RESULT_EDGES = SETTLE_CYCLES + COUNT_CYCLES + 4;  // mod_rst fall to result
  localparam int HOLD_EDGES = 300;
  localparam int RESET_MIN = 4;
  localparam int WATCHDOG_CYCLES = 200000;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic test_en = 1'b0;
  logic test_sel = 1'b0;
  logic dout = 1'b0;
  logic tm_en, tm_sel, mod_rst, test_pass;

  selftest dut (
      .clk(clk),
      .rst_n(rst_n),
      .test_en(test_en),
      .test_sel(test_sel),
      .dout(dout),
      .tm_en(tm_en),
      .tm_sel(tm_sel),
      .mod_rst(mod_rst),
      .test_pass(test_pass)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // ---- DOUT FROM THE STREAM ----
  // The modulator restarts with every reset, so the stream starts again at its first bit when
  // mod_rst falls. DOUT is held high through a reset to expose a count that starts too early.
  logic stream[STREAM_BITS];
  int index = 0;

  always @(negedge clk)
    if (mod_rst) begin
      index = 0;
      dout <= #(DOUT_DELAY) 1'b1;
    end else begin
      dout <= #(DOUT_DELAY) (index < STREAM_BITS) ? stream[index] : 1'b0;
      index = index + 1;
    end

  // ---- UNKNOWN OUTPUTS ----
  // Every output is sampled on both clock edges from the first release of rst_n to the end.
  bit released = 1'b0;
  int unknown_outputs = 0;

  always @(clk)
    if (released) begin
      if ($isunknown(tm_en)) unknown_outputs++;
      if ($isunknown(tm_sel)) unknown_outputs++;
      if ($isunknown(mod_rst)) unknown_outputs++;
      if ($isunknown(test_pass)) unknown_outputs++;
    end

  // ---- CHECKS ----
  int checks = 0;
  int failures = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) failures++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // Samples are taken 1 ns after each rising edge of clk.
  task automatic edges(input int n);
    repeat (n) begin
      @(posedge clk);
      #1ns;
    end
  endtask

  // Edges until mod_rst reads `value`, or -1 when it has not after `limit` edges.
  task automatic edges_to_mod_rst(input logic value, input int limit, output int n);
    n = 0;
    while (mod_rst !== value && n < limit) begin
      edges(1);
      n++;
    end
    if (mod_rst !== value) n = -1;
  endtask

  task automatic set_test_en(input logic value);
    @(posedge clk);
    #(PIN_SKEW) test_en = value;
  endtask

  task automatic set_test_sel(input logic value);
    @(posedge clk);
    #(PIN_SKEW) test_sel = value;
  endtask

  // Edges after a pin change until test_pass reads low, or -1.
  task automatic edges_to_pass_low(input int limit, output int n);
    n = 0;
    while (test_pass !== 1'b0 && n < limit) begin
      edges(1);
      n++;
    end
    if (test_pass !== 1'b0) n = -1;
  endtask

  // One measurement from test entry: reset pulse width, test_pass at the end of the pulse and at
  // the end of the count, and the counter.
  task automatic measure_from_entry(input logic sel, output int width, output logic pass_at_start,
                                    output logic pass, output logic [31:0] ones);
    int rise;
    set_test_en(1'b0);
    edges(4);
    set_test_sel(sel);
    edges(4);
    set_test_en(1'b1);
    edges_to_mod_rst(1'b1, 8, rise);
    edges_to_mod_rst(1'b0, 64, width);
    if (rise < 0) width = -1;
    pass_at_start = test_pass;
    edges(RESULT_EDGES);
    pass = test_pass;
    ones = 32'(dut.count);
  endtask

  task automatic stream_case(input string name, input string path, input logic sel,
                             input logic expect_pass, input int expect_count);
    int width;
    logic [31:0] ones;
    logic pass_at_start, pass;
    $readmemb(path, stream);
    measure_from_entry(sel, width, pass_at_start, pass, ones);
    check(name, width >= RESET_MIN && pass_at_start === 1'b0 && pass === expect_pass
          && ones == expect_count,
          $sformatf("tm_sel %b, reset %0d cycles, test_pass %b (expected %b), count %0d (expected %0d)",
                    sel, width, pass, expect_pass, ones, expect_count));
  endtask

  // ---- SEQUENCE ----
  string cases, pos_stream, name, path;
  int pos_count, file, sel, expect_pass, expect_count;
  int n, width, rise;
  logic [31:0] ones;
  logic pass_at_start, pass, ok, ok_pass, ok_tm_en;

  initial begin
    #(WATCHDOG_CYCLES * 2 * HALF_PERIOD);
    $display("error: watchdog after %0d cycles", WATCHDOG_CYCLES);
    $finish;
  end

  initial begin
    if (!$value$plusargs("cases=%s", cases) || !$value$plusargs("pos_stream=%s", pos_stream)
        || !$value$plusargs("pos_count=%d", pos_count)) begin
      $display("error: +cases, +pos_stream and +pos_count are required");
      $finish;
    end
    for (int i = 0; i < STREAM_BITS; i++) stream[i] = 1'b0;

    // power-up in normal mode
    #1ns rst_n = 1'b0;
    #1ns ok = (mod_rst === 1'b1);
    ok_tm_en = (tm_en === 1'b0);
    ok_pass = (test_pass === 1'b0);
    repeat (10) begin
      edges(1);
      ok = ok && mod_rst === 1'b1;
      ok_tm_en = ok_tm_en && tm_en === 1'b0;
      ok_pass = ok_pass && test_pass === 1'b0;
    end
    check("powerup_mod_rst_async", ok,
          "mod_rst high from 1 ns after rst_n falls, before any clock edge");
    @(posedge clk);
    #(PIN_SKEW) rst_n = 1'b1;
    released = 1'b1;
    edges_to_mod_rst(1'b0, 64, width);
    check("powerup_mod_rst_cycles", width >= RESET_MIN,
          $sformatf("mod_rst high %0d cycles after rst_n rises, test_en low", width));
    repeat (30) begin
      edges(1);
      ok_tm_en = ok_tm_en && tm_en === 1'b0;
      ok_pass = ok_pass && test_pass === 1'b0;
    end
    check("powerup_tm_en_low", ok_tm_en, "tm_en low through and after reset");
    check("powerup_pass_low", ok_pass, "test_pass low through and after reset");

    // test entry on the +0.5 FS stream
    $readmemb(pos_stream, stream);
    @(posedge clk);
    #(PIN_SKEW) test_en = 1'b1;
    #1ns ok = (tm_en === 1'b0);
    edges(1);
    ok = ok && tm_en === 1'b0;
    edges(1);
    ok = ok && tm_en === 1'b1;
    check("tm_en_two_flops", ok, "tm_en follows test_en on the second clock edge");
    edges_to_mod_rst(1'b1, 8, rise);
    edges_to_mod_rst(1'b0, 64, width);
    if (rise < 0) width = -1;
    check("entry_mod_rst", width >= RESET_MIN,
          $sformatf("mod_rst pulse of %0d cycles on test entry", width));
    edges(RESULT_EDGES);
    ones = 32'(dut.count);
    check("level_change_first_pass", test_pass === 1'b1 && ones == pos_count,
          $sformatf("tm_sel 0, +0.5 FS stream, test_pass %b, count %0d (expected %0d)", test_pass,
                    ones, pos_count));
    ok = 1'b1;
    repeat (HOLD_EDGES) begin
      edges(1);
      ok = ok && test_pass === 1'b1;
    end
    check("pass_holds", ok, $sformatf("test_pass held for %0d cycles after the result", HOLD_EDGES));

    // level change with test_en held high, the stream still at +0.5 FS
    @(posedge clk);
    #(PIN_SKEW) test_sel = 1'b1;
    #1ns ok = (tm_sel === 1'b0);
    edges(1);
    ok = ok && tm_sel === 1'b0;
    edges(1);
    ok = ok && tm_sel === 1'b1;
    check("tm_sel_two_flops", ok, "tm_sel follows test_sel on the second clock edge");
    edges_to_pass_low(4, n);
    check("level_change_clears_pass", n >= 0,
          $sformatf("test_pass low %0d cycles after tm_sel changes", n));
    edges_to_mod_rst(1'b1, 4, rise);
    edges_to_mod_rst(1'b0, 64, width);
    if (rise < 0) width = -1;
    check("level_change_mod_rst", width >= RESET_MIN,
          $sformatf("mod_rst pulse of %0d cycles on the change of test_sel", width));
    ok = 1'b1;
    repeat (RESULT_EDGES + HOLD_EDGES) begin
      edges(1);
      ok = ok && test_pass === 1'b0;
    end
    ones = 32'(dut.count);
    check("level_change_second_fails", ok && ones == pos_count,
          $sformatf("tm_sel 1, +0.5 FS stream, test_pass low to the end, count %0d (expected %0d)",
                    ones, pos_count));

    // leaving test mode after a pass
    measure_from_entry(1'b0, width, pass_at_start, pass, ones);
    @(posedge clk);
    #(PIN_SKEW) test_en = 1'b0;
    edges_to_pass_low(4, n);
    edges(4);
    check("exit_clears_pass", pass === 1'b1 && n >= 0 && test_pass === 1'b0 && tm_en === 1'b0,
          $sformatf("test_pass %b before, low %0d cycles after test_en falls, tm_en %b", pass, n,
                    tm_en));

    // reset while in test mode, then a measurement from power-up
    set_test_en(1'b1);
    edges(100);
    #(PIN_SKEW) rst_n = 1'b0;
    #1ns ok = (mod_rst === 1'b1 && test_pass === 1'b0);
    edges(5);
    ok = ok && mod_rst === 1'b1;
    #(PIN_SKEW) rst_n = 1'b1;
    edges_to_mod_rst(1'b0, 64, width);
    check("reset_in_test_mode", ok && width >= RESET_MIN,
          $sformatf("mod_rst high while rst_n low and %0d cycles after, test_en high", width));
    edges(RESULT_EDGES);
    ones = 32'(dut.count);
    check("powerup_test_mode_pass", test_pass === 1'b1 && ones == pos_count,
          $sformatf("measurement from power-up in test mode, test_pass %b, count %0d (expected %0d)",
                    test_pass, ones, pos_count));

    // streams of the case list
    file = $fopen(cases, "r");
    if (file == 0) begin
      $display("error: cannot open %s", cases);
      $finish;
    end
    while ($fscanf(file, "%s %s %d %d %d", name, path, sel, expect_pass, expect_count) == 5)
      stream_case(name, path, sel[0], expect_pass[0], expect_count);
    $fclose(file);

    $display("summary: checks %0d, failures %0d, unknown_outputs %0d", checks, failures,
             unknown_outputs);
    $finish;
  end

endmodule
