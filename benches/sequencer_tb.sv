`timescale 1ns / 1ps

module sequencer_tb;

  parameter int WAKE_COUNT = 1;
  parameter int RANDOM_CYCLES = 2000;
  parameter int SEED = 1;
  parameter string LABEL = "rtl";

  localparam int PRINT_LIMIT = 20;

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

  // reference model of the specified behaviour, kept as swon, ready and the wake edges still to go
  typedef enum {ASLEEP, WAKE, DRAIN, AWAKE} phase_t;

  bit known = 1'b0;
  bit model_swon, model_ready;
  int wake_left;
  int cycle = 0;
  string case_name = "reset";
  string next_case = "reset";

  function automatic phase_t phase();
    if (!model_swon) return ASLEEP;
    if (model_ready) return AWAKE;
    if (wake_left > 0) return WAKE;
    return DRAIN;
  endfunction

  // coverage: edges taken in each phase with each sleep value, and with reset
  int with_sleep[4][2];
  int with_reset[4];
  int reset_with_access = 0;
  int one_cycle_requests = 0;
  int mid_wake_requests = 0;
  phase_t last_phase = ASLEEP;
  phase_t before_last_phase = ASLEEP;

  always @(posedge clk) begin
    cycle++;
    if (rst_n === 1'b0) begin
      if (known) begin
        with_reset[phase()]++;
        if (ce && model_ready) reset_with_access++;
      end
      known = 1'b1;
      model_swon = 1'b0;
      model_ready = 1'b0;
      wake_left = 0;
    end else if (known) begin
      with_sleep[phase()][sleep]++;
      case (phase())
        ASLEEP:
          if (!sleep) begin
            model_swon = 1'b1;
            wake_left = WAKE_COUNT - 1;
            model_ready = (wake_left == 0);
          end
        WAKE: begin
          // a request counts only at the last wake edge
          wake_left--;
          if (wake_left == 0) begin
            if (sleep) model_swon = 1'b0;
            else model_ready = 1'b1;
          end else if (sleep) begin
            mid_wake_requests++;
          end
        end
        AWAKE:
          if (sleep) model_ready = 1'b0;
        DRAIN:
          if (sleep) model_swon = 1'b0;
          else model_ready = 1'b1;
      endcase
    end
    if (known) begin
      if (phase() == AWAKE && last_phase == DRAIN && before_last_phase == AWAKE) one_cycle_requests++;
      before_last_phase = last_phase;
      last_phase = phase();
    end
  end

  // compare just after each edge (old inputs) and late in the cycle (new inputs)
  int checks = 0;
  int failures = 0;
  int cycles_checked = 0;

  task automatic compare(input string when);
    logic want_rd, want_wr;
    want_rd = ce & ~we & model_ready & rst_n;
    want_wr = ce & we & model_ready & rst_n;
    checks++;
    if (swon !== model_swon || ready !== model_ready || rd_req !== want_rd || wr_req !== want_wr) begin
      failures++;
      if (failures <= PRINT_LIMIT)
        $display("MISMATCH %s cycle %0d (%0.1f ns, %s, %s): got swon %b ready %b rd_req %b wr_req %b, want %b %b %b %b, inputs rst_n %b sleep %b ce %b we %b",
                 LABEL, cycle, $realtime, when, case_name, swon, ready, rd_req, wr_req,
                 model_swon, model_ready, want_rd, want_wr, rst_n, sleep, ce, we);
    end
  endtask

  initial begin
    forever begin
      @(posedge clk);
      #1;
      if (known) compare("after the edge");
      #6;
      if (known) begin
        compare("late in the cycle");
        cycles_checked++;
      end
    end
  end

  // stimulus changes 2 ns after each edge, one call a cycle
  task automatic step(input logic rst_n_in, input logic sleep_in, input logic ce_in = 1'b0, input logic we_in = 1'b0);
    @(posedge clk);
    #2;
    case_name = next_case;
    rst_n = rst_n_in;
    sleep = sleep_in;
    ce = ce_in;
    we = we_in;
  endtask

  task automatic wake_up(input logic access);
    step(1'b1, 1'b0, access, 1'b0);
    repeat (WAKE_COUNT) step(1'b1, 1'b0, access, 1'b1);
  endtask

  int coverage_misses = 0;

  task automatic require_seen(input int hits, input string what);
    if (hits == 0) begin
      coverage_misses++;
      $display("MISMATCH %s coverage: %s never happened", LABEL, what);
    end
  endtask

  int random_seed = SEED;

  initial begin
    // reset with an access presented, then asleep with sleep held
    next_case = "reset";
    step(1'b0, 1'b1, 1'b1, 1'b0);
    step(1'b0, 1'b1, 1'b1, 1'b1);
    next_case = "asleep hold";
    repeat (3) step(1'b1, 1'b1, 1'b1, 1'b0);

    // wake, accesses awake
    next_case = "wake";
    wake_up(1'b1);
    next_case = "awake access";
    step(1'b1, 1'b0, 1'b1, 1'b0);
    step(1'b1, 1'b0, 1'b1, 1'b1);
    step(1'b1, 1'b0, 1'b0, 1'b0);

    // one-cycle request, so the wake comes during drain
    next_case = "one-cycle sleep request";
    step(1'b1, 1'b1, 1'b1, 1'b1);
    step(1'b1, 1'b0, 1'b1, 1'b0);
    step(1'b1, 1'b0, 1'b1, 1'b1);
    step(1'b1, 1'b1, 1'b0, 1'b0);
    step(1'b1, 1'b0, 1'b1, 1'b0);
    step(1'b1, 1'b0, 1'b0, 1'b0);

    // full drain to asleep
    next_case = "drain to asleep";
    repeat (3) step(1'b1, 1'b1, 1'b1, 1'b1);

    // request held through wake, taken at its end
    next_case = "sleep during wake";
    step(1'b1, 1'b0, 1'b1, 1'b0);
    repeat (WAKE_COUNT + 1) step(1'b1, 1'b1, 1'b1, 1'b0);

    // request pulse in the middle of wake, dropped before its end
    next_case = "pulse during wake";
    step(1'b1, 1'b0);
    step(1'b1, 1'b1);
    repeat (WAKE_COUNT + 1) step(1'b1, 1'b0, 1'b1, 1'b1);

    // reset in awake with an access at the reset edge, then in asleep with sleep low
    next_case = "reset in awake";
    step(1'b0, 1'b0, 1'b1, 1'b0);
    next_case = "reset in asleep";
    step(1'b0, 1'b0, 1'b1, 1'b1);
    next_case = "sleep rises in asleep";
    step(1'b1, 1'b1);
    step(1'b1, 1'b1);

    // reset in wake
    next_case = "reset in wake";
    step(1'b1, 1'b0);
    step(1'b0, 1'b0, 1'b1, 1'b1);
    next_case = "wake after reset";
    wake_up(1'b1);

    // reset in drain, and a write at the reset edge
    next_case = "reset in drain";
    step(1'b1, 1'b1, 1'b1, 1'b1);
    step(1'b0, 1'b0, 1'b1, 1'b1);
    next_case = "reset with a write";
    wake_up(1'b0);
    step(1'b0, 1'b0, 1'b1, 1'b1);

    // random traffic, with the sleep request held for runs of cycles
    next_case = "random";
    for (int k = 0; k < RANDOM_CYCLES; k++) begin
      logic next_sleep;
      next_sleep = ($unsigned($random(random_seed)) % 4 == 0) ? ~sleep : sleep;
      step($unsigned($random(random_seed)) % 32 != 0, next_sleep,
           $random(random_seed) & 1, $random(random_seed) & 1);
    end
    step(1'b1, sleep);
    @(posedge clk);
    #8;

    require_seen(with_sleep[ASLEEP][0], "wake request in asleep");
    require_seen(with_sleep[ASLEEP][1], "sleep held in asleep");
    require_seen(with_sleep[AWAKE][0], "sleep low in awake");
    require_seen(with_sleep[AWAKE][1], "sleep request in awake");
    require_seen(with_sleep[DRAIN][0], "wake in drain");
    require_seen(with_sleep[DRAIN][1], "sleep held in drain");
    require_seen(with_reset[ASLEEP], "reset in asleep");
    require_seen(with_reset[AWAKE], "reset in awake");
    require_seen(with_reset[DRAIN], "reset in drain");
    require_seen(reset_with_access, "access at a reset edge while ready");
    require_seen(one_cycle_requests, "one-cycle sleep request");
    if (WAKE_COUNT > 1) begin
      require_seen(with_sleep[WAKE][0], "sleep low in wake");
      require_seen(with_sleep[WAKE][1], "sleep request in wake");
      require_seen(with_reset[WAKE], "reset in wake");
    end
    if (WAKE_COUNT > 2) require_seen(mid_wake_requests, "sleep request in the middle of wake");

    $display("sequencer_tb %s: wake_count %0d, %0d cycles checked, %0d comparisons, %0d failures",
             LABEL, WAKE_COUNT, cycles_checked, checks, failures + coverage_misses);
    $finish;
  end

  // watchdog in simulated time
  initial begin
    #((RANDOM_CYCLES + 1000) * 10ns);
    $display("MISMATCH %s watchdog at %0.1f ns", LABEL, $realtime);
    $finish;
  end

endmodule
