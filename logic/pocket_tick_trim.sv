// pocket-tick trim search

module pocket_tick_trim #(
  parameter int REF_KHZ = 1000,
  parameter int AIM_KHZ = 4040
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       start,
  input  logic       osc_clk,
  input  logic       load,
  input  logic [6:0] code_in,
  output logic       en_osc,
  output logic [6:0] code,
  output logic       busy,
  output logic       done,
  output logic       error
);

  // Scale the window, target and waits with clk_ref
  // The wake and time-out waits are 16 us, but never under 4 cycles, because a
  // count or the oscillator's first edges need three clk_ref edges to cross.
  localparam int WINDOW  = (1024 * REF_KHZ + 500) / 1000;
  localparam int TARGET  = (2 * AIM_KHZ * WINDOW + REF_KHZ) / (2 * REF_KHZ);
  localparam int TIMEOUT = ((16 * REF_KHZ + 999) / 1000 > 4) ? (16 * REF_KHZ + 999) / 1000 : 4;
  localparam int WAKE    = TIMEOUT;
  localparam int SETTLE  = (4 * REF_KHZ + 999) / 1000;
  localparam int TIMER_BITS = $clog2(((WINDOW > TIMEOUT) ? WINDOW : TIMEOUT) + 1);
  localparam logic [TIMER_BITS-1:0] WINDOW_LAST  = WINDOW - 1;
  localparam logic [TIMER_BITS-1:0] TIMEOUT_LAST = TIMEOUT - 1;
  localparam logic [TIMER_BITS-1:0] WAKE_LAST    = WAKE - 1;
  localparam logic [TIMER_BITS-1:0] SETTLE_LAST  = SETTLE - 1;
  localparam int COUNT_BITS = 13;
  localparam logic [COUNT_BITS-1:0] FULL = '1;
  localparam logic [6:0] MID_CODE = 7'd64;

  localparam logic [2:0] IDLE     = 3'd0;
  localparam logic [2:0] WAKING   = 3'd1;
  localparam logic [2:0] SETTLING = 3'd2;
  localparam logic [2:0] COUNTING = 3'd3;
  localparam logic [2:0] WAITING  = 3'd4;
  localparam logic [2:0] DECIDING = 3'd5;

  localparam logic [1:0] BITS_PHASE  = 2'd0;
  localparam logic [1:0] ZERO_PHASE  = 2'd1;
  localparam logic [1:0] FINAL_PHASE = 2'd2;

  // Accept tester clocks of 20 kHz to 10 MHz
  if (REF_KHZ < 20 || REF_KHZ > 10000) begin : ref_khz_out_of_range
    $error("REF_KHZ must lie between 20 and 10000");
  end

  // Release the tester-domain reset
  logic ref_reset_meta, ref_reset_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) {ref_reset_n, ref_reset_meta} <= 2'b00;
    else        {ref_reset_n, ref_reset_meta} <= {ref_reset_meta, 1'b1};

  // Release the oscillator-domain reset
  // The domain is also cleared while en_osc is low, so no search starts from a
  // count or window left by an earlier one. en_osc comes from a flop and has no
  // glitches. CLK can run on for up to half a period after either input falls,
  // which is why the domain leaves the clear only through two osc_clk stages.
  logic osc_reset_meta, osc_reset_n;
  wire  osc_clear_n = rst_n && en_osc;

  always_ff @(posedge osc_clk or negedge osc_clear_n)
    if (!osc_clear_n) {osc_reset_n, osc_reset_meta} <= 2'b00;
    else              {osc_reset_n, osc_reset_meta} <= {osc_reset_meta, 1'b1};

  // Bring the window into the oscillator domain
  logic window;
  logic window_meta, window_osc, window_last;

  always_ff @(posedge osc_clk or negedge osc_reset_n)
    if (!osc_reset_n) {window_last, window_osc, window_meta} <= 3'b000;
    else              {window_last, window_osc, window_meta} <= {window_osc, window_meta, window};

  // Count edges, saturating at 8191
  logic [COUNT_BITS-1:0] edges;
  logic                  overflow;
  logic                  ready_osc;

  always_ff @(posedge osc_clk or negedge osc_reset_n)
    if (!osc_reset_n) begin
      edges     <= '0;
      overflow  <= 1'b0;
      ready_osc <= 1'b0;
    end else if (window_osc && !window_last) begin
      edges    <= 1;
      overflow <= 1'b0;
    end else if (window_osc) begin
      if (edges == FULL) overflow <= 1'b1;
      else               edges <= edges + 1'b1;
    end else if (window_last) begin
      ready_osc <= !ready_osc;
    end

  // Return the count by handshake
  // edges and overflow are still from the toggle of ready_osc until the next
  // window opens, so they are taken without synchronisers.
  logic ready_meta, ready_ref, ready_seen;

  always_ff @(posedge clk_ref or negedge ref_reset_n)
    if (!ref_reset_n) {ready_ref, ready_meta} <= 2'b00;
    else              {ready_ref, ready_meta} <= {ready_meta, ready_osc};

  // Bring the released oscillator reset back as a sign of life
  logic alive_meta, alive_ref;

  always_ff @(posedge clk_ref or negedge ref_reset_n)
    if (!ref_reset_n) {alive_ref, alive_meta} <= 2'b00;
    else              {alive_ref, alive_meta} <= {alive_meta, osc_reset_n};

  // Hold the search state
  logic [2:0]            state;
  logic [1:0]            phase;
  logic [2:0]            bit_index;
  logic [TIMER_BITS-1:0] timer;
  logic [6:0]            kept;
  logic                  kept_counted;
  logic [COUNT_BITS-1:0] kept_count;
  logic [COUNT_BITS-1:0] measured;
  logic                  start_last;

  wire start_edge = start && !start_last;

  // Compare with the target
  wire [COUNT_BITS:0] kept_distance = (kept_count > TARGET) ? kept_count - TARGET : TARGET - kept_count;
  wire [COUNT_BITS:0] next_distance = (measured > TARGET) ? measured - TARGET : TARGET - measured;
  wire                exceeds = measured > TARGET;
  wire [6:0]          best = exceeds ? code : kept;
  wire [6:0]          lower_bit = 7'd1 << (bit_index - 3'd1);

  // Run the search
  always_ff @(posedge clk_ref or negedge ref_reset_n)
    if (!ref_reset_n) begin
      state        <= IDLE;
      phase        <= BITS_PHASE;
      bit_index    <= 3'd6;
      timer        <= '0;
      kept         <= 7'd0;
      kept_counted <= 1'b0;
      kept_count   <= '0;
      measured     <= '0;
      start_last   <= 1'b0;
      window       <= 1'b0;
      ready_seen   <= 1'b0;
      code         <= MID_CODE;
      en_osc       <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      error        <= 1'b0;
    end else begin
      start_last <= start;
      case (state)

        // Wait for start or load
        IDLE: begin
          if (start_edge) begin
            state        <= WAKING;
            phase        <= BITS_PHASE;
            bit_index    <= 3'd6;
            timer        <= WAKE_LAST;
            kept         <= 7'd0;
            kept_counted <= 1'b0;
            code         <= MID_CODE;
            en_osc       <= 1'b1;
            busy         <= 1'b1;
            done         <= 1'b0;
            error        <= 1'b0;
          end else if (load) begin
            code <= code_in;
          end
        end

        // Let the oscillator wake, or settle on a new code
        // ready_seen is renewed as each window opens, so a toggle left over from
        // a search cut short is never taken as this window's count. An
        // oscillator that has not given two edges by the end of the wake wait
        // ends the search there, with error.
        WAKING, SETTLING: begin
          if (timer == 0 && !alive_ref) begin
            state  <= IDLE;
            code   <= MID_CODE;
            en_osc <= 1'b0;
            busy   <= 1'b0;
            done   <= 1'b1;
            error  <= 1'b1;
          end else if (timer == 0) begin
            state      <= COUNTING;
            timer      <= WINDOW_LAST;
            window     <= 1'b1;
            ready_seen <= ready_ref;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        // Hold the window open
        COUNTING: begin
          if (timer == 0) begin
            state  <= WAITING;
            timer  <= TIMEOUT_LAST;
            window <= 1'b0;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        // Take the count, or stop on a silent oscillator
        WAITING: begin
          if (ready_ref != ready_seen) begin
            state    <= DECIDING;
            measured <= edges;
            if (overflow) error <= 1'b1;
          end else if (timer == 0) begin
            state  <= IDLE;
            code   <= MID_CODE;
            en_osc <= 1'b0;
            busy   <= 1'b0;
            done   <= 1'b1;
            error  <= 1'b1;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        // Keep or drop a bit, then choose the next window
        DECIDING: begin
          state <= SETTLING;
          timer <= SETTLE_LAST;
          case (phase)
            BITS_PHASE: begin
              if (exceeds) begin
                kept         <= code;
                kept_count   <= measured;
                kept_counted <= 1'b1;
              end
              if (bit_index != 0) begin
                bit_index <= bit_index - 1'b1;
                code      <= best | lower_bit;
              end else if (!exceeds && !kept_counted) begin
                phase <= ZERO_PHASE;
                code  <= 7'd0;
              end else if (best == 7'd127) begin
                state  <= IDLE;
                code   <= 7'd127;
                en_osc <= 1'b0;
                busy   <= 1'b0;
                done   <= 1'b1;
              end else begin
                phase <= FINAL_PHASE;
                code  <= best + 1'b1;
              end
            end
            ZERO_PHASE: begin
              kept_count   <= measured;
              kept_counted <= 1'b1;
              phase        <= FINAL_PHASE;
              code         <= 7'd1;
            end
            // The lower code wins a tie
            default: begin
              state  <= IDLE;
              code   <= (next_distance < kept_distance) ? code : kept;
              en_osc <= 1'b0;
              busy   <= 1'b0;
              done   <= 1'b1;
            end
          endcase
        end

        default: state <= IDLE;
      endcase
    end

endmodule
