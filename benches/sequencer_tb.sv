`timescale 1ns / 1ps

// the flops' inputs that the forced captures drive; the runner names the kit cells' pins at gate level
`ifndef SWON_D
`define SWON_D dut.swon_d
`define READY_D dut.ready_d
`define WAKING_D dut.waking_d
`endif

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

  // reference model: the state code {swon, ready, waking}, the falling-edge wake and the wake edges still to go
  typedef enum {ASLEEP, WAKE, DRAIN, AWAKE, MIXED, UNUSED} phase_t;

  bit known = 1'b0;
  logic [2:0] code;
  bit early;
  int wake_left;
  int cycle = 0;
  string case_name = "reset";
  string next_case = "reset";

  // a forced capture replaces the model's next code at one rising edge
  bit forcing = 1'b0;
  logic [2:0] forced_code;

  function automatic phase_t phase();
    case (code)
      3'b000: return ASLEEP;
      3'b100: return DRAIN;
      3'b110: return AWAKE;
      3'b010: return MIXED;
      3'b101: return (WAKE_COUNT > 1) ? WAKE : UNUSED;
      default: return UNUSED;
    endcase
  endfunction

  function automatic logic want_swon();
    return code[2] | early;
  endfunction

  function automatic logic want_ready();
    return (code[2] & code[1] & ~code[0]) | (WAKE_COUNT == 1 && early);
  endfunction

  // coverage
  int with_sleep[6][2];
  int with_reset[6];
  int early_wakes = 0;
  int rising_wakes = 0;
  int drain_returns = 0;
  int drain_holds = 0;
  int wake_ends_asleep = 0;
  int reset_after_early = 0;
  int reset_with_access = 0;
  int forced[8];

  // the falling-edge flop is cleared by the first falling edge in reset, and checked from then on
  bit cleared = 1'b0;

  always @(negedge clk) begin
    if (rst_n === 1'b0) cleared = 1'b1;
    if (known)
      early = rst_n === 1'b1 && sleep === 1'b0
              && (phase() == ASLEEP || phase() == DRAIN || phase() == WAKE);
  end

  always @(posedge clk) begin
    cycle++;
    if (rst_n === 1'b0) begin
      if (known) begin
        with_reset[phase()]++;
        if (ce && want_ready()) reset_with_access++;
        if (early && phase() == ASLEEP) reset_after_early++;
      end
      known = 1'b1;
      code = 3'b000;
      wake_left = 0;
    end else if (known) begin
      with_sleep[phase()][sleep]++;
      case (phase())
        ASLEEP:
          if (early) begin
            early_wakes++;
            wake_left = WAKE_COUNT - 2;
            code = (wake_left > 0) ? 3'b101 : 3'b110;
          end else if (!sleep) begin
            rising_wakes++;
            wake_left = WAKE_COUNT - 1;
            code = (wake_left > 0) ? 3'b101 : 3'b110;
          end
        WAKE: begin
          wake_left--;
          if (wake_left == 0) begin
            if (early) begin
              code = 3'b110;
            end else begin
              code = 3'b000;
              wake_ends_asleep++;
            end
          end
        end
        AWAKE:
          if (sleep) code = 3'b100;
        DRAIN:
          if (early) begin
            code = 3'b110;
            drain_returns++;
          end else if (sleep) begin
            code = 3'b000;
          end else begin
            drain_holds++;
          end
        MIXED:
          code = sleep ? 3'b000 : 3'b110;
        UNUSED:
          code = 3'b000;
      endcase
    end
    if (forcing) begin
      code = forced_code;
      forced[forced_code]++;
    end
  end

  // compare after each edge and after each input change
  int checks = 0;
  int failures = 0;
  int cycles_checked = 0;

  task automatic compare(input string when);
    logic want_rd, want_wr;
    want_rd = ce & ~we & want_ready() & rst_n;
    want_wr = ce & we & want_ready() & rst_n;
    checks++;
    if (swon !== want_swon() || ready !== want_ready() || rd_req !== want_rd || wr_req !== want_wr) begin
      failures++;
      if (failures <= PRINT_LIMIT)
        $display("MISMATCH %s cycle %0d (%0.1f ns, %s, %s): got swon %b ready %b rd_req %b wr_req %b, want %b %b %b %b, inputs rst_n %b sleep %b ce %b we %b",
                 LABEL, cycle, $realtime, when, case_name, swon, ready, rd_req, wr_req,
                 want_swon(), want_ready(), want_rd, want_wr, rst_n, sleep, ce, we);
    end
  endtask

  initial begin
    forever begin
      @(posedge clk);
      #1;
      if (known && cleared) compare("after the rising edge");
      #3;
      if (known && cleared) compare("before the falling edge");
      #2;
      if (known && cleared) compare("after the falling edge");
      #3;
      if (known && cleared) begin
        compare("late in the cycle");
        cycles_checked++;
      end
    end
  end

  // Independent of the model: READY is never high with SWON low, and a request needs both and
  // RST_N, sampled every quarter nanosecond.
  int invariant_failures = 0;

  initial begin
    #0.125;
    forever begin
      if (known && cleared) begin
        if (ready === 1'b1 && swon !== 1'b1) begin
          invariant_failures++;
          if (invariant_failures <= PRINT_LIMIT)
            $display("MISMATCH %s cycle %0d (%0.2f ns, %s): ready high with swon %b", LABEL, cycle, $realtime, case_name, swon);
        end
        if ((rd_req === 1'b1 || wr_req === 1'b1) && !(ready === 1'b1 && swon === 1'b1 && rst_n === 1'b1)) begin
          invariant_failures++;
          if (invariant_failures <= PRINT_LIMIT)
            $display("MISMATCH %s cycle %0d (%0.2f ns, %s): request with ready %b swon %b rst_n %b",
                     LABEL, cycle, $realtime, case_name, ready, swon, rst_n);
        end
      end
      #0.25;
    end
  end

  // stimulus: one call a cycle, changing the inputs 2 ns after the rising edge (so the falling
  // edge sees them) or 7 ns after it (so only the next rising edge does)
  task automatic step(input logic rst_n_in, input logic sleep_in, input logic ce_in = 1'b0,
                      input logic we_in = 1'b0, input bit late = 1'b0);
    @(posedge clk);
    #(late ? 7 : 2);
    case_name = next_case;
    rst_n = rst_n_in;
    sleep = sleep_in;
    ce = ce_in;
    we = we_in;
  endtask

  task automatic wake_up(input logic access, input bit late);
    step(1'b1, 1'b0, access, 1'b0, late);
    repeat (WAKE_COUNT) step(1'b1, 1'b0, access, 1'b1);
  endtask

  // The flops' inputs are forced to one code across a rising edge, as a SLEEP edge inside the
  // capture window can leave them. SLEEP and the access inputs are already at their new values.
  int forced_misses = 0;

  task automatic force_capture(input logic [2:0] code_in, input logic sleep_in, input string name);
    @(posedge clk);
    #2;
    case_name = name;
    ce = 1'b1;
    we = ~we;
    #7.7;
    sleep = sleep_in;
    forced_code = code_in;
    forcing = 1'b1;
    if (forced_code[2]) force `SWON_D = 1'b1; else force `SWON_D = 1'b0;
    if (forced_code[1]) force `READY_D = 1'b1; else force `READY_D = 1'b0;
`ifdef WAKING_D
    if (forced_code[0]) force `WAKING_D = 1'b1; else force `WAKING_D = 1'b0;
`endif
    @(posedge clk);
    #0.3;
    release `SWON_D;
    release `READY_D;
`ifdef WAKING_D
    release `WAKING_D;
`endif
    forcing = 1'b0;
  endtask

  // after a forced code with READY low: READY must stay low until SWON is high, and no request
  // may leave until READY is high
  task automatic watch_forced(input string name);
    bit swon_seen;
    swon_seen = 1'b0;
    repeat (16) begin
      if (swon === 1'b1) swon_seen = 1'b1;
      if (ready === 1'b1 && !swon_seen) begin
        forced_misses++;
        $display("MISMATCH %s %s: ready high at %0.2f ns before swon", LABEL, name, $realtime);
      end
      if ((rd_req === 1'b1 || wr_req === 1'b1) && ready !== 1'b1) begin
        forced_misses++;
        $display("MISMATCH %s %s: request at %0.2f ns with ready low", LABEL, name, $realtime);
      end
      #0.25;
    end
  endtask

  task automatic forced_case(input logic [2:0] code_in, input logic sleep_in, input string name);
    // asleep with SLEEP high at the falling edge, so no wake is under way at the forced edge
    next_case = {name, ", asleep"};
    repeat (2) step(1'b1, 1'b1);
    force_capture(code_in, sleep_in, name);
    if (ready === 1'b1) begin
      forced_misses++;
      $display("MISMATCH %s %s: ready high right after the forced edge", LABEL, name);
    end
    watch_forced(name);
    next_case = {name, ", after"};
    repeat (WAKE_COUNT + 2) step(1'b1, sleep_in, 1'b1, 1'b0);
  endtask

  int coverage_misses = 0;

  task automatic require_seen(input int hits, input string what);
    if (hits == 0) begin
      coverage_misses++;
      $display("MISMATCH %s coverage: %s never happened", LABEL, what);
    end
  endtask

  int random_seed = SEED;
  int forced_total;

  initial begin
    // reset with an access presented, then asleep with sleep held
    next_case = "reset";
    step(1'b0, 1'b1, 1'b1, 1'b0);
    step(1'b0, 1'b1, 1'b1, 1'b1);
    next_case = "asleep hold";
    repeat (3) step(1'b1, 1'b1, 1'b1, 1'b0);

    // wake at a falling edge, accesses awake
    next_case = "falling-edge wake";
    wake_up(1'b1, 1'b0);
    next_case = "awake access";
    step(1'b1, 1'b0, 1'b1, 1'b0);
    step(1'b1, 1'b0, 1'b1, 1'b1);
    step(1'b1, 1'b0, 1'b0, 1'b0);

    // one-cycle request, the wake seen at drain's falling edge
    next_case = "one-cycle sleep request";
    step(1'b1, 1'b1, 1'b1, 1'b1);
    step(1'b1, 1'b0, 1'b1, 1'b0);
    step(1'b1, 1'b0, 1'b1, 1'b1);

    // one-cycle request, the wake after drain's falling edge
    next_case = "late one-cycle sleep request";
    step(1'b1, 1'b1, 1'b1, 1'b1);
    step(1'b1, 1'b0, 1'b1, 1'b0, 1'b1);
    repeat (2) step(1'b1, 1'b0, 1'b1, 1'b1);

    // full drain to asleep, then a wake that misses the falling edge
    next_case = "drain to asleep";
    repeat (3) step(1'b1, 1'b1, 1'b1, 1'b1);
    next_case = "rising-edge wake";
    wake_up(1'b1, 1'b1);

    // request held through wake, taken at its end
    next_case = "sleep during wake";
    repeat (3) step(1'b1, 1'b1);
    step(1'b1, 1'b0, 1'b1, 1'b0, 1'b1);
    repeat (WAKE_COUNT + 1) step(1'b1, 1'b1, 1'b1, 1'b0);

    // a falling-edge wake, then sleep again before the rising edge
    next_case = "falling-edge wake withdrawn";
    step(1'b1, 1'b0, 1'b1, 1'b1);
    step(1'b1, 1'b1, 1'b1, 1'b1, 1'b1);
    repeat (WAKE_COUNT + 2) step(1'b1, 1'b1, 1'b1, 1'b0);

    // reset asserted between a falling-edge wake and the rising edge after it
    next_case = "reset after a falling-edge wake";
    step(1'b1, 1'b0, 1'b1, 1'b0);
    #3.5 rst_n = 1'b0;
    step(1'b0, 1'b0, 1'b1, 1'b1);
    step(1'b0, 1'b1, 1'b1, 1'b0);
    step(1'b1, 1'b1);

    // reset in awake with an access at the reset edge, then in asleep with sleep low
    next_case = "wake before awake reset";
    wake_up(1'b0, 1'b1);
    next_case = "reset in awake";
    step(1'b0, 1'b0, 1'b1, 1'b0);
    next_case = "reset in asleep";
    step(1'b0, 1'b0, 1'b1, 1'b1);
    next_case = "sleep rises in asleep";
    step(1'b1, 1'b1);
    step(1'b1, 1'b1);

    // reset in wake
    next_case = "reset in wake";
    step(1'b1, 1'b0, 1'b0, 1'b0, 1'b1);
    step(1'b0, 1'b0, 1'b1, 1'b1);
    next_case = "wake after reset";
    wake_up(1'b1, 1'b0);

    // reset in drain, and a write at the reset edge
    next_case = "reset in drain";
    step(1'b1, 1'b1, 1'b1, 1'b1);
    step(1'b0, 1'b0, 1'b1, 1'b1);
    next_case = "reset with a write";
    wake_up(1'b0, 1'b1);
    step(1'b0, 1'b0, 1'b1, 1'b1);

    // the mixed and unused codes, and a split capture of the wake edge each way
    forced_case(3'b010, 1'b0, "mixed code, sleep low");
    forced_case(3'b010, 1'b1, "mixed code, sleep high");
    if (WAKE_COUNT == 1) begin
      forced_case(3'b100, 1'b0, "split wake, swon new and ready old");
      forced_case(3'b010, 1'b0, "split wake, swon old and ready new");
    end else begin
      forced_case(3'b001, 1'b0, "unused code 001");
      forced_case(3'b011, 1'b0, "unused code 011");
      forced_case(3'b111, 1'b0, "unused code 111");
      forced_case(3'b100, 1'b0, "split wake, swon new and waking old");
      forced_case(3'b001, 1'b0, "split wake, swon old and waking new");
    end

    // random traffic, with the sleep request held for runs of cycles and changed either side of the falling edge
    next_case = "random";
    for (int k = 0; k < RANDOM_CYCLES; k++) begin
      logic next_sleep;
      next_sleep = ($unsigned($random(random_seed)) % 4 == 0) ? ~sleep : sleep;
      step($unsigned($random(random_seed)) % 32 != 0, next_sleep,
           $random(random_seed) & 1, $random(random_seed) & 1, $random(random_seed) & 1);
    end
    step(1'b1, sleep);
    @(posedge clk);
    #9.5;

    require_seen(with_sleep[ASLEEP][0], "wake request in asleep");
    require_seen(with_sleep[ASLEEP][1], "sleep held in asleep");
    require_seen(with_sleep[AWAKE][0], "sleep low in awake");
    require_seen(with_sleep[AWAKE][1], "sleep request in awake");
    require_seen(with_sleep[DRAIN][0], "wake in drain");
    require_seen(with_sleep[DRAIN][1], "sleep held in drain");
    require_seen(with_sleep[MIXED][0], "sleep low in the mixed code");
    require_seen(with_sleep[MIXED][1], "sleep high in the mixed code");
    require_seen(with_reset[ASLEEP], "reset in asleep");
    require_seen(with_reset[AWAKE], "reset in awake");
    require_seen(with_reset[DRAIN], "reset in drain");
    require_seen(reset_with_access, "access at a reset edge while ready");
    require_seen(reset_after_early, "reset right after a falling-edge wake");
    require_seen(early_wakes, "wake taken at a falling edge");
    require_seen(rising_wakes, "wake taken at a rising edge");
    require_seen(drain_returns, "drain back to awake on a falling-edge wake");
    require_seen(drain_holds, "drain held by a wake after its falling edge");
    require_seen(forced[3'b010], "forced mixed code");
    require_seen(forced[3'b100], "forced split capture into drain");
    if (WAKE_COUNT > 1) begin
      require_seen(with_sleep[WAKE][0], "sleep low in wake");
      require_seen(with_sleep[WAKE][1], "sleep request in wake");
      require_seen(with_reset[WAKE], "reset in wake");
      require_seen(wake_ends_asleep, "wake ended by a sleep request");
      require_seen(with_sleep[UNUSED][0] + with_sleep[UNUSED][1], "unused code");
      require_seen(forced[3'b001], "forced unused code 001");
      require_seen(forced[3'b011], "forced unused code 011");
      require_seen(forced[3'b111], "forced unused code 111");
    end

    forced_total = 0;
    foreach (forced[index]) forced_total += forced[index];
    $display("sequencer_tb %s: wake_count %0d, %0d forced captures, %0d cycles checked, %0d comparisons, %0d failures",
             LABEL, WAKE_COUNT, forced_total, cycles_checked, checks,
             failures + coverage_misses + invariant_failures + forced_misses);
    $finish;
  end

  // watchdog in simulated time
  initial begin
    #((RANDOM_CYCLES + 1000) * 10ns);
    $display("MISMATCH %s watchdog at %0.1f ns", LABEL, $realtime);
    $finish;
  end

endmodule
