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

  // the state code is {swon, ready, waking}, so both outputs come straight from flops
  typedef enum logic [2:0] {
    ASLEEP = 3'b000,
    WAKE   = 3'b101,
    DRAIN  = 3'b100,
    AWAKE  = 3'b110
  } state_t;

  // wake counter holds the WAKE cycles still to go after the current one
  localparam int COUNT_WIDTH = (WAKE_COUNT > 2) ? $clog2(WAKE_COUNT - 1) : 1;
  localparam logic [COUNT_WIDTH-1:0] COUNT_LOAD = COUNT_WIDTH'((WAKE_COUNT > 2) ? WAKE_COUNT - 2 : 0);

  state_t state, state_next;
  logic [COUNT_WIDTH-1:0] count, count_next;

  // next state
  always_comb begin
    state_next = state;
    count_next = count;
    case (state)
      AWAKE:
        if (sleep) state_next = DRAIN;
      DRAIN:
        if (sleep) state_next = ASLEEP;
        else state_next = AWAKE;
      ASLEEP:
        if (!sleep) begin
          if (WAKE_COUNT > 1) begin
            state_next = WAKE;
            count_next = COUNT_LOAD;
          end else begin
            state_next = AWAKE;
          end
        end
      WAKE:
        if (count != '0) count_next = count - 1'b1;
        else if (sleep) state_next = ASLEEP;
        else state_next = AWAKE;
      default:
        state_next = ASLEEP;
    endcase
  end

  // state registers
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state <= ASLEEP;
      count <= '0;
    end else begin
      state <= state_next;
      count <= count_next;
    end
  end

  assign swon  = state[2];
  assign ready = state[1];

  // access requests
  assign rd_req = ce & ~we & ready & rst_n;
  assign wr_req = ce &  we & ready & rst_n;

endmodule
