`timescale 1ns / 1ps

module sequencer_directed_tb;

  parameter int WAKE_COUNT = 1;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic sleep = 1'b1;
  logic ce = 1'b0;
  logic we = 1'b0;
  logic swon, ready, rd_req, wr_req;

`ifdef GATE
  sleep_sequencer dut (.*);
`else
  sleep_sequencer #(.WAKE_COUNT(WAKE_COUNT)) dut (.*);
`endif

  always #5 clk = ~clk;

  int checks = 0;
  int failures = 0;
  int edges = 0;
  bit watching = 1'b0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 40) $display("FAIL at %0.2f ns, edge %0d: %s", $realtime, edges, message);
    end
  endtask

  // samplers sit a quarter nanosecond off every input change and every edge
  logic rd_seen = 1'b0;
  logic wr_seen = 1'b0;
  logic swon_seen = 1'b0;
  logic ready_seen = 1'b0;
  int swon_rise = -1;
  int swon_fall = -1;
  int ready_rise = -1;
  int ready_fall = -1;

  initial begin
    #0.25;
    forever begin
      if (watching) begin
        check((^{swon, ready, rd_req, wr_req}) !== 1'bx,
              $sformatf("X or Z on an output (swon %b ready %b rd_req %b wr_req %b)", swon, ready, rd_req, wr_req));
        check(rd_req === (ce & ~we & ready & rst_n), $sformatf("rd_req %b with ce %b we %b ready %b rst_n %b", rd_req, ce, we, ready, rst_n));
        check(wr_req === (ce & we & ready & rst_n), $sformatf("wr_req %b with ce %b we %b ready %b rst_n %b", wr_req, ce, we, ready, rst_n));
        if (!ready || !rst_n) check(!rd_req && !wr_req, "request while ready or rst_n is low");
        if (swon === 1'b1 && swon_seen === 1'b0) swon_rise = edges;
        if (swon === 1'b0 && swon_seen === 1'b1) swon_fall = edges;
        if (ready === 1'b1 && ready_seen === 1'b0) ready_rise = edges;
        if (ready === 1'b0 && ready_seen === 1'b1) ready_fall = edges;
      end
      rd_seen = rd_req;
      wr_seen = wr_req;
      swon_seen = swon;
      ready_seen = ready;
      #0.5;
    end
  end

  // access register model, fed by the last sample before the edge
  int accepted = 0;
  int accepted_edge = -1;
  logic accepted_write;

  always @(posedge clk) begin
    edges++;
    if (rd_seen === 1'b1 || wr_seen === 1'b1) begin
      accepted++;
      accepted_edge = edges;
      accepted_write = wr_seen;
    end
  end

  // Drive the inputs 1 ns after the falling edge, so that only the next rising edge sees them, or
  // at once (1 ns after the last rising edge) when the falling edge should see them too. Then
  // look just after the next rising edge.
  task automatic cycle(input logic sleep_in, input logic rst_n_in = 1'b1,
                       input logic ce_in = 1'b0, input logic we_in = 1'b0, input bit before_fall = 1'b0);
    if (!before_fall) begin
      @(negedge clk);
      #1;
    end
    sleep = sleep_in;
    rst_n = rst_n_in;
    ce = ce_in;
    we = we_in;
    @(posedge clk);
    #1;
  endtask

  task automatic expect_state(input string label, input logic swon_want, input logic ready_want);
    check(swon === swon_want && ready === ready_want,
          $sformatf("%s: swon %b ready %b, want %b %b", label, swon, ready, swon_want, ready_want));
  endtask

  // from ASLEEP: wake edge, then READY exactly WAKE_COUNT-1 cycles after SWON
  task automatic wake(input string label, input logic we_in);
    int wake_edge;
    int start_count;
    start_count = accepted;
    cycle(1'b0, 1'b1, 1'b1, we_in);
    wake_edge = edges;
    check(swon_rise == wake_edge, $sformatf("%s: swon rose at edge %0d, wake edge %0d", label, swon_rise, wake_edge));
    expect_state({label, " wake edge"}, 1'b1, WAKE_COUNT == 1);
    for (int k = 1; k < WAKE_COUNT; k++) begin
      cycle(1'b0, 1'b1, 1'b1, we_in);
      expect_state($sformatf("%s wake cycle %0d", label, k), 1'b1, k == WAKE_COUNT - 1);
    end
    check(ready_rise - swon_rise == WAKE_COUNT - 1,
          $sformatf("%s: ready rose %0d cycles after swon, want %0d", label, ready_rise - swon_rise, WAKE_COUNT - 1));
    check(accepted == start_count, $sformatf("%s: access accepted before ready", label));
    cycle(1'b0, 1'b1, 1'b1, we_in);
    check(accepted == start_count + 1 && accepted_edge == wake_edge + WAKE_COUNT && accepted_write === we_in,
          $sformatf("%s: first access at edge %0d, want %0d", label, accepted_edge, wake_edge + WAKE_COUNT));
    expect_state({label, " awake"}, 1'b1, 1'b1);
  endtask

  // from ASLEEP: wake taken at the falling edge, first access WAKE_COUNT - 1 edges after the next rising edge
  task automatic wake_at_fall(input string label, input logic we_in);
    int wake_edge;
    int start_count;
    start_count = accepted;
    cycle(1'b0, 1'b1, 1'b1, we_in, 1'b1);
    wake_edge = edges;
    check(swon_rise == wake_edge - 1, $sformatf("%s: swon rose at edge %0d, want after the falling edge before edge %0d",
                                                label, swon_rise, wake_edge));
    check(accepted == start_count + (WAKE_COUNT == 1), $sformatf("%s: access at the first rising edge", label));
    expect_state({label, " rising edge"}, 1'b1, WAKE_COUNT <= 2);
    for (int k = 1; k < WAKE_COUNT; k++) begin
      cycle(1'b0, 1'b1, 1'b1, we_in);
      expect_state($sformatf("%s wake cycle %0d", label, k), 1'b1, k >= WAKE_COUNT - 2);
    end
    check(accepted >= start_count + 1 && accepted_edge == wake_edge + WAKE_COUNT - 1 && accepted_write === we_in,
          $sformatf("%s: first access at edge %0d, want %0d", label, accepted_edge, wake_edge + WAKE_COUNT - 1));
    check(accepted == start_count + 1, $sformatf("%s: %0d accesses, want 1", label, accepted - start_count));
  endtask

  task automatic go_asleep(input string label);
    cycle(1'b1);
    expect_state({label, " drain"}, 1'b1, 1'b0);
    cycle(1'b1);
    expect_state({label, " asleep"}, 1'b0, 1'b0);
  endtask

  int start_count;
  int fall_edge;
  int drain_edge;

  initial begin
    $display("sequencer_directed: WAKE_COUNT %0d", WAKE_COUNT);

    // reset for two edges, with sleep low and an access presented
    cycle(1'b0, 1'b0, 1'b1, 1'b0);
    watching = 1'b1;
    expect_state("reset edge 1", 1'b0, 1'b0);
    cycle(1'b0, 1'b0, 1'b1, 1'b1);
    expect_state("reset edge 2", 1'b0, 1'b0);
    check(accepted == 0, "access accepted during reset");

    // asleep holds while sleep is high
    for (int k = 0; k < 3; k++) begin
      cycle(1'b1, 1'b1, 1'b1, k[0]);
      expect_state("asleep hold", 1'b0, 1'b0);
    end
    check(accepted == 0, "access accepted while asleep");

    // wake with a read, then stay awake with reads and writes
    wake("wake read", 1'b0);
    for (int k = 0; k < 4; k++) begin
      start_count = accepted;
      cycle(1'b0, 1'b1, 1'b1, k[0]);
      expect_state("awake hold", 1'b1, 1'b1);
      check(accepted == start_count + 1 && accepted_write === k[0], "awake access not accepted");
    end
    cycle(1'b0);
    expect_state("awake idle", 1'b1, 1'b1);

    // sleep request with a write at the same edge, then drain to asleep
    @(negedge clk);
    #1;
    sleep = 1'b1;
    ce = 1'b1;
    we = 1'b1;
    #1;
    check(wr_req === 1'b1, "write at the sleep edge not presented");
    start_count = accepted;
    @(posedge clk);
    #1;
    expect_state("sleep edge", 1'b1, 1'b0);
    check(accepted == start_count + 1 && accepted_write === 1'b1 && accepted_edge == edges, "write at the sleep edge lost");
    check(ready_fall == edges, "ready did not fall after the sleep edge");
    cycle(1'b1, 1'b1, 1'b1, 1'b0);
    expect_state("drain to asleep", 1'b0, 1'b0);
    check(swon_fall == edges, "swon did not fall at the end of drain");
    check(accepted == start_count + 1, "access accepted in drain");

    // wake with a write
    wake("wake write", 1'b1);

    // one-cycle sleep request, the wake seen at drain's falling edge: back to awake, no wake count
    fall_edge = swon_fall;
    start_count = accepted;
    cycle(1'b1, 1'b1, 1'b1, 1'b0);
    check(accepted == start_count + 1, "read at the one-cycle sleep edge lost");
    expect_state("one-cycle sleep, drain", 1'b1, 1'b0);
    drain_edge = edges;
    cycle(1'b0, 1'b1, 1'b1, 1'b0, 1'b1);
    expect_state("one-cycle sleep, awake", 1'b1, 1'b1);
    check(accepted == start_count + 1 + (WAKE_COUNT == 1), "access at the end of drain");
    check(swon_fall == fall_edge, "swon fell on a one-cycle sleep request");
    check(ready_rise == drain_edge + (WAKE_COUNT > 1),
          $sformatf("ready rose %0d edges after drain began on a one-cycle sleep request", ready_rise - drain_edge));
    start_count = accepted;
    cycle(1'b0, 1'b1, 1'b1, 1'b0);
    check(accepted == start_count + 1, "access after the one-cycle sleep request lost");

    // one-cycle sleep request, the wake after drain's falling edge: drain holds one more edge
    start_count = accepted;
    cycle(1'b1, 1'b1, 1'b1, 1'b0);
    expect_state("late one-cycle sleep, drain", 1'b1, 1'b0);
    drain_edge = edges;
    cycle(1'b0, 1'b1, 1'b1, 1'b0);
    expect_state("late one-cycle sleep, drain held", 1'b1, 1'b0);
    cycle(1'b0, 1'b1, 1'b1, 1'b0);
    expect_state("late one-cycle sleep, awake", 1'b1, 1'b1);
    check(swon_fall == fall_edge, "swon fell on a late one-cycle sleep request");
    check(accepted == start_count + 1 + (WAKE_COUNT == 1), "access at the end of the held drain");
    check(ready_rise == drain_edge + 1 + (WAKE_COUNT > 1),
          $sformatf("ready rose %0d edges after drain began on a late one-cycle sleep request", ready_rise - drain_edge));
    check(ready_rise - drain_edge <= 2, "ready more than two edges after a one-cycle sleep request");
    cycle(1'b0, 1'b1, 1'b1, 1'b0);

    // wake taken at a falling edge
    go_asleep("before falling-edge wake");
    wake_at_fall("falling-edge read", 1'b0);
    go_asleep("before falling-edge write");
    wake_at_fall("falling-edge write", 1'b1);

    // reset asserted after a falling-edge wake: the outputs follow the wake until the next falling edge
    go_asleep("before reset after a falling-edge wake");
    start_count = accepted;
    sleep = 1'b0;
    ce = 1'b1;
    we = 1'b0;
    @(negedge clk);
    #1;
    rst_n = 1'b0;
    check(swon === 1'b1 && ready === (WAKE_COUNT == 1), "falling-edge wake before the reset");
    @(posedge clk);
    #1;
    expect_state("reset after a falling-edge wake", 1'b1, WAKE_COUNT == 1);
    check(accepted == start_count, "access accepted at a reset edge");
    @(negedge clk);
    #1;
    expect_state("reset after a falling-edge wake, falling edge", 1'b0, 1'b0);
    cycle(1'b1, 1'b0);
    expect_state("reset after a falling-edge wake, second edge", 1'b0, 1'b0);
    cycle(1'b1);
    wake("wake after the reset", 1'b0);

    // sleep request during wake
    go_asleep("before wake sleep");
    start_count = accepted;
    if (WAKE_COUNT == 1) begin
      $display("note: WAKE lasts no cycle with WAKE_COUNT 1, a request right after the wake edge drains instead");
      cycle(1'b0);
      expect_state("wake to awake", 1'b1, 1'b1);
      cycle(1'b1);
      expect_state("request after wake", 1'b1, 1'b0);
      cycle(1'b1);
      expect_state("request after wake, asleep", 1'b0, 1'b0);
    end else begin
      // held from before the last falling edge of wake to its end: straight to asleep
      cycle(1'b0, 1'b1, 1'b1, 1'b0);
      expect_state("wake sleep, wake edge", 1'b1, 1'b0);
      for (int k = 1; k < WAKE_COUNT; k++) begin
        cycle(1'b1, 1'b1, 1'b1, 1'b0, 1'b1);
        if (k < WAKE_COUNT - 1) expect_state($sformatf("wake sleep, cycle %0d", k), 1'b1, 1'b0);
        else expect_state("wake sleep, end of wake", 1'b0, 1'b0);
      end
      check(ready_rise < swon_fall, "ready rose during a wake with a sleep request");
      check(accepted == start_count, "access accepted during wake");

      // pulse in the middle of wake only: ignored, wake ends awake
      if (WAKE_COUNT > 2) begin
        cycle(1'b0);
        for (int k = 1; k < WAKE_COUNT; k++) begin
          cycle(k < WAKE_COUNT - 1, 1'b1, 1'b0, 1'b0, k == WAKE_COUNT - 1);
          expect_state($sformatf("mid-wake pulse, cycle %0d", k), 1'b1, k == WAKE_COUNT - 1);
        end
        go_asleep("after mid-wake pulse");
      end else begin
        $display("note: WAKE lasts one cycle with WAKE_COUNT 2, so it has no middle");
      end
    end

    // reset in asleep with sleep low: stays asleep
    cycle(1'b0, 1'b0);
    expect_state("reset in asleep", 1'b0, 1'b0);

    // released with sleep low: wakes at once
    wake("wake after reset", 1'b0);

    // reset in awake: the access at the reset edge is dropped
    @(negedge clk);
    #1;
    sleep = 1'b0;
    rst_n = 1'b0;
    ce = 1'b1;
    we = 1'b0;
    #1;
    check(rd_req === 1'b0 && ready === 1'b1, "read presented at the reset edge");
    start_count = accepted;
    @(posedge clk);
    #1;
    expect_state("reset in awake", 1'b0, 1'b0);
    check(accepted == start_count, "access accepted at the reset edge");

    // reset in drain
    wake("wake before drain reset", 1'b1);
    cycle(1'b1);
    expect_state("drain before reset", 1'b1, 1'b0);
    cycle(1'b0, 1'b0);
    expect_state("reset in drain", 1'b0, 1'b0);

    // reset in wake, then a full wake from a fresh count
    if (WAKE_COUNT > 1) begin
      cycle(1'b0);
      expect_state("wake before reset", 1'b1, 1'b0);
      cycle(1'b0, 1'b0, 1'b1, 1'b1);
      // the falling-edge flop saw a wake in WAKE, so SWON stays high until the next falling edge
      expect_state("reset in wake", 1'b1, 1'b0);
      cycle(1'b1);
      expect_state("asleep after wake reset", 1'b0, 1'b0);
      wake("wake after wake reset", 1'b0);
    end else begin
      $display("note: no reset in WAKE with WAKE_COUNT 1, the state is never entered");
    end

    // sleep low in drain after a reset wake, then sleep for good
    if (WAKE_COUNT == 1) wake("wake before the last drain", 1'b1);
    cycle(1'b1);
    cycle(1'b0);
    expect_state("drain held", 1'b1, 1'b0);
    cycle(1'b0);
    expect_state("drain back to awake", 1'b1, 1'b1);
    go_asleep("final");
    cycle(1'b1, 1'b1, 1'b1, 1'b1);
    cycle(1'b1, 1'b1, 1'b1, 1'b0);

    $display("sequencer_directed: %0d checks, %0d failures", checks, failures);
    $finish;
  end

  // watchdog in simulated time
  initial begin
    #20us;
    $display("FAIL: watchdog at %0.2f ns", $realtime);
    $display("sequencer_directed: %0d checks, %0d failures", checks, failures + 1);
    $finish;
  end

endmodule
