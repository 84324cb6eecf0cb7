// March C- engine reset test
`timescale 1ns/1ps

module reset_tb;

  localparam int HALF_PERIOD = 20;
  localparam int RESET_CYCLES = 8;
  localparam int PASS_CYCLES = 700;
  localparam int BREAK_CYCLES = 150;

  logic       clk = 1'b0;
  logic       test = 1'b0;
  logic [7:0] q = 8'h00;
  logic [4:0] ta;
  logic [7:0] td;
  logic       twe;
  logic       done;
  logic       fail;
  logic [4:0] fail_addr;

  integer seed = 7;
  integer checks = 0;
  integer unknown = 0;
  integer started = 0;

  march_bist engine (
    .clk       (clk),
    .test      (test),
    .q         (q),
    .ta        (ta),
    .td        (td),
    .twe       (twe),
    .done      (done),
    .fail      (fail),
    .fail_addr (fail_addr)
  );

  always #HALF_PERIOD clk = ~clk;

  // random read data, a quarter of the bits unknown while the engine is in reset
  // Once the engine runs, an unknown Q bit reaches FAIL through the gates, as
  // it should, and the RTL's compare hides it, so the data is known there.
  function automatic logic [7:0] random_q(input logic unknown_allowed);
    logic [7:0] value;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      case ($unsigned($random(seed)) % 4)
        0: value[bit_index] = 1'b0;
        1: value[bit_index] = 1'b1;
        default: value[bit_index] = ($unsigned($random(seed)) % 2) ? (unknown_allowed ? 1'bx : 1'b1) : 1'b0;
      endcase
    end
    return value;
  endfunction

  // count each output that holds an X or Z bit
  task automatic check(input string phase);
    checks++;
    if ($isunknown(ta))        begin unknown++; $display("%0t %s: ta = %b", $time, phase, ta); end
    if ($isunknown(td))        begin unknown++; $display("%0t %s: td = %b", $time, phase, td); end
    if ($isunknown(twe))       begin unknown++; $display("%0t %s: twe = %b", $time, phase, twe); end
    if ($isunknown(done))      begin unknown++; $display("%0t %s: done = %b", $time, phase, done); end
    if ($isunknown(fail))      begin unknown++; $display("%0t %s: fail = %b", $time, phase, fail); end
    if ($isunknown(fail_addr)) begin unknown++; $display("%0t %s: fail_addr = %b", $time, phase, fail_addr); end
  endtask

  // new read data after each edge, checks after each edge and in the low phase
  always @(posedge clk) begin
    started = 1;
    #1 check(test ? "running" : "reset");
    #1 q = random_q(!test);
  end

  always @(negedge clk) if (started) check(test ? "running" : "reset");

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  initial begin
    q = 8'bxxxx_xxxx;

    // hold reset under a running clock
    cycles(RESET_CYCLES);
    $display("reset: %0d checks, %0d unknown outputs", checks, unknown);

    // run a whole pass on random read data
    @(negedge clk) #(HALF_PERIOD / 4) test = 1'b1;
    cycles(PASS_CYCLES);
    $display("pass: %0d checks, %0d unknown outputs, done %b fail %b", checks, unknown, done, fail);

    // drop TEST in the high phase, away from any edge, then restart
    @(posedge clk) #(HALF_PERIOD / 2) test = 1'b0;
    cycles(RESET_CYCLES);
    $display("second reset: %0d checks, %0d unknown outputs", checks, unknown);
    @(negedge clk) #(HALF_PERIOD / 4) test = 1'b1;
    cycles(BREAK_CYCLES);
    @(posedge clk) #(HALF_PERIOD / 2) test = 1'b0;
    cycles(RESET_CYCLES);
    $display("reset mid-pass: %0d checks, %0d unknown outputs", checks, unknown);

    $display("RESULT checks %0d unknown %0d", checks, unknown);
    $finish;
  end

endmodule
