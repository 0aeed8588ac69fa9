module sleep_sequencer #(
  parameter int WAKE_COUNT = 1
) (
  input  logic clk,
  input  logic rst_n,
  input  logic sleep,
  input  logic ce,
  input  logic we,
  output logic swon,
  output logic ready,
  output logic rd_req,
  output logic wr_req
);

  if (WAKE_COUNT < 1) begin : check_wake_count
    $error("sleep_sequencer: WAKE_COUNT must be at least 1");
  end

  // the state code is {swon, ready, waking}; 010 is the mixed code of a split capture
  localparam logic [2:0] ASLEEP = 3'b000;
  localparam logic [2:0] WAKE   = 3'b101;
  localparam logic [2:0] DRAIN  = 3'b100;
  localparam logic [2:0] AWAKE  = 3'b110;
  localparam logic [2:0] MIXED  = 3'b010;

  // wake counter holds the WAKE cycles still to go after the current one
  localparam int COUNT_WIDTH = (WAKE_COUNT > 2) ? $clog2(WAKE_COUNT - 1) : 1;
  localparam logic [COUNT_WIDTH-1:0] COUNT_LOAD = COUNT_WIDTH'((WAKE_COUNT > 2) ? WAKE_COUNT - 2 : 0);
  localparam logic [COUNT_WIDTH-1:0] COUNT_LOAD_EARLY = COUNT_WIDTH'((WAKE_COUNT > 3) ? WAKE_COUNT - 3 : 0);

  logic swon_q, ready_q, waking_q, early_q;
  logic early_d;
  wire swon_d, ready_d, waking_d;
  logic [2:0] state, state_next;
  logic [COUNT_WIDTH-1:0] count, count_next;

  assign state = {swon_q, ready_q, waking_q};

  // Rising edges: each SLEEP-driven step changes one flop, except the wake from ASLEEP, whose
  // split capture gives DRAIN or MIXED. DRAIN and WAKE end on the falling-edge sample instead,
  // so that no split can raise ready while swon falls.
  always_comb begin
    state_next = state;
    count_next = count;
    case (state)
      AWAKE:
        if (sleep) state_next = DRAIN;
      DRAIN:
        if (early_q) state_next = AWAKE;
        else if (sleep) state_next = ASLEEP;
      ASLEEP:
        if (early_q) begin
          // taken at the falling edge: half a period of the wake is already done
          if (WAKE_COUNT > 2) begin
            state_next = WAKE;
            count_next = COUNT_LOAD_EARLY;
          end else begin
            state_next = AWAKE;
          end
        end else if (!sleep) begin
          if (WAKE_COUNT > 1) begin
            state_next = WAKE;
            count_next = COUNT_LOAD;
          end else begin
            state_next = AWAKE;
          end
        end
      WAKE:
        if (WAKE_COUNT == 1) state_next = ASLEEP;
        else if (count != '0) count_next = count - 1'b1;
        else if (early_q) state_next = AWAKE;
        else state_next = ASLEEP;
      MIXED:
        state_next = sleep ? ASLEEP : AWAKE;
      default:
        state_next = ASLEEP;
    endcase
    if (!rst_n) begin
      state_next = ASLEEP;
      count_next = '0;
    end
  end

  assign swon_d = state_next[2];
  assign ready_d = state_next[1];
  assign waking_d = state_next[0];

  // falling edges: a wake request in ASLEEP, DRAIN or WAKE
  assign early_d = rst_n & ~sleep & (state == ASLEEP || state == DRAIN || (WAKE_COUNT > 1 && state == WAKE));

  always_ff @(posedge clk) begin
    swon_q <= swon_d;
    ready_q <= ready_d;
    count <= count_next;
  end

  if (WAKE_COUNT > 1) begin : waking_flop
    always_ff @(posedge clk) waking_q <= waking_d;
  end else begin : no_waking_flop
    assign waking_q = 1'b0;
  end

  always_ff @(negedge clk) early_q <= early_d;

  // Each output changes with one flop at a time: the falling-edge flop holds both high across a
  // rising edge that moves the others, so neither output can glitch.
  assign swon = swon_q | early_q;
  assign ready = (ready_q & swon_q & ~waking_q) | (WAKE_COUNT == 1 && early_q);

  // access requests
  assign rd_req = ce & ~we & ready & swon & rst_n;
  assign wr_req = ce &  we & ready & swon & rst_n;

endmodule
