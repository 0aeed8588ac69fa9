`timescale 1ns / 1ps

module sequencer_reset_tb;

  parameter int WAKE_COUNT = 1;
  parameter string LABEL = "rtl";

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic sleep = 1'bx;
  logic ce = 1'bx;
  logic we = 1'bx;
  logic swon, ready, rd_req, wr_req;

`ifdef GATE
  sleep_sequencer dut (.*);
`else
  sleep_sequencer #(.WAKE_COUNT(WAKE_COUNT)) dut (.*);
`endif

  always #5 clk = ~clk;

  int cycle = 0;
  bit counting = 1'b0;
  int samples = 0;
  int unknown = 0;
  int unknown_before = 0;

  always @(posedge clk) cycle++;

  task automatic sample(input string when);
    logic [3:0] outputs;
    int found;
    outputs = {swon, ready, rd_req, wr_req};
    found = 0;
    samples++;
    for (int k = 0; k < 4; k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) found++;
    if (found > 0)
      $display("UNKNOWN %s cycle %0d (%0.1f ns, %s): swon %b ready %b rd_req %b wr_req %b",
               LABEL, cycle, $realtime, when, swon, ready, rd_req, wr_req);
    unknown += found;
  endtask

  // sample just after each edge and late in the cycle, once the first reset edge has passed
  initial begin
    forever begin
      @(posedge clk);
      #1;
      if (counting) sample("after the edge");
      #6;
      if (counting) sample("late in the cycle");
    end
  end

  task automatic step(input logic rst_n_in, input logic sleep_in, input logic ce_in, input logic we_in);
    @(posedge clk);
    #2;
    rst_n = rst_n_in;
    sleep = sleep_in;
    ce = ce_in;
    we = we_in;
  endtask

  initial begin
    #1;
    for (int k = 0; k < 2; k++)
      if ((k ? ready : swon) === 1'bx) unknown_before++;

    // two edges with every input unknown
    repeat (2) @(posedge clk);

    // reset for two edges with the other inputs still unknown
    #1 rst_n = 1'b0;
    @(posedge clk);
    counting = 1'b1;
    @(posedge clk);

    // out of reset: asleep, wake, read, write, then back to sleep
    step(1'b1, 1'b1, 1'b0, 1'b0);
    step(1'b1, 1'b1, 1'b1, 1'b0);
    repeat (WAKE_COUNT + 1) step(1'b1, 1'b0, 1'b1, 1'b0);
    step(1'b1, 1'b0, 1'b1, 1'b1);
    repeat (3) step(1'b1, 1'b1, 1'b0, 1'b0);
    @(posedge clk);
    #8;

    $display("sequencer_reset %s: wake_count %0d, %0d registered outputs unknown before reset, %0d samples, %0d unknown outputs",
             LABEL, WAKE_COUNT, unknown_before, samples, unknown);
    $finish;
  end

endmodule
