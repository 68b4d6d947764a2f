// Testbench that plays one stream at each test level through the self-test logic.
`timescale 1ns / 1ps

module stream_tb;

  // ---- TIMING AND STREAMS ----
  localparam realtime HALF_PERIOD = 97.65625ns;  // 5.12 MHz
  localparam realtime DOUT_DELAY = 20ns;  // DOUT valid after CLK falls
  localparam realtime PIN_SKEW = 31ns;  // tester pins change between clock edges
  localparam int SETTLE_CYCLES = 64;
  localparam int COUNT_CYCLES = 4096;
  localparam int STREAM_BITS = SETTLE_CYCLES + COUNT_CYCLES + 32;
  localparam int RESULT_EDGES = SETTLE_CYCLES + COUNT_CYCLES + 4;  // mod_rst fall to result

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
  // The stream starts again at its first bit each time mod_rst falls.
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

  // ---- HELPERS ----
  task automatic edges(input int n);
    repeat (n) begin
      @(posedge clk);
      #1ns;
    end
  endtask

  task automatic wait_mod_rst(input logic value, input int limit);
    int n = 0;
    while (mod_rst !== value && n < limit) begin
      edges(1);
      n++;
    end
    if (mod_rst !== value) begin
      $display("error: mod_rst not %b after %0d cycles", value, limit);
      $finish;
    end
  endtask

  // ---- SEQUENCE ----
  string path0, path1;
  logic pass0, pass1;
  logic [31:0] count0, count1;

  initial begin
    if (!$value$plusargs("stream0=%s", path0) || !$value$plusargs("stream1=%s", path1)) begin
      $display("error: +stream0 and +stream1 are required");
      $finish;
    end

    #1ns rst_n = 1'b0;
    edges(10);
    #(PIN_SKEW) rst_n = 1'b1;
    wait_mod_rst(1'b0, 64);

    // tm_sel 0
    $readmemb(path0, stream);
    @(posedge clk);
    #(PIN_SKEW) test_en = 1'b1;
    wait_mod_rst(1'b1, 8);
    wait_mod_rst(1'b0, 64);
    edges(RESULT_EDGES);
    pass0  = test_pass;
    count0 = 32'(dut.count);

    // tm_sel 1, test_en held high
    $readmemb(path1, stream);
    @(posedge clk);
    #(PIN_SKEW) test_sel = 1'b1;
    wait_mod_rst(1'b1, 8);
    wait_mod_rst(1'b0, 64);
    edges(RESULT_EDGES);
    pass1  = test_pass;
    count1 = 32'(dut.count);

    $display("result: pass0 %0d, count0 %0d, pass1 %0d, count1 %0d", pass0, count0, pass1, count1);
    $finish;
  end

endmodule
