// ht_counter: hortherm's conversion logic

module ht_counter #(
    parameter int W = 20,
    // The floor is in units of f_ref/4 and sits under the slowest working ring (7.76 MHz at -55 C on
    // the nominal curve, about 7.3 MHz untrimmed at ss, -40 C), so it needs only the count's top bits.
    parameter int FLOOR_Q2 = 26,  // 6.5 MHz
    // Reference cycles of wake when a start finds the analog core down (auto_pd high), 0 to 65535.
    // In the wake bench the ring's period settles within 0.078 % at most 7.1 us after en rises (ff,
    // 125 C), and the window opens WAKE + 1 us after it. WAKE also
    // covers the two clk_ring edges that release the ring domain's reset after rst_n, because the
    // ring is still until the first conversion.
    parameter int WAKE = 10
) (
    input  logic         clk_ref,
    input  logic         rst_n,
    input  logic         start,
    input  logic         auto_pd,
    input  logic [3:0]   k,
    input  logic         clk_ring,
    output logic [W-1:0] count,
    output logic         busy,
    output logic         done,
    output logic         fault,
    output logic         en
);

  // ---------------- reference domain ----------------
  logic rrst_meta, rrst_n;  // reset synchroniser: asserts at once, releases on clk_ref
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) {rrst_n, rrst_meta} <= 2'b00;
    else        {rrst_n, rrst_meta} <= {rrst_meta, 1'b1};

  typedef enum logic [2:0] {IDLE, WAKING, CLEAR, OPEN, CLOSE, SETTLE} state_t;
  // Keep the binary encoding, so that a state upset (a setup violation on start or auto_pd) lands
  // in a code that the default branch leaves; one-hot would make an all-zero state a trap.
  (* fsm_encoding = "none" *) state_t state;
  logic [15:0] ncyc;        // reference cycles of the wake, then of the window (bit k rises at 2^k)
  logic [3:0]  nwait;       // reference cycles since the window closed (time-out at 8)
  logic        win_ref;     // the window, in the reference domain
  logic        clr_ref;     // clears the ripple counter before the window opens
  logic        seen_open;   // the ring domain answered the window's opening
  logic [1:0]  ack_sync;    // the ring domain's copy of the window, back in the reference domain
  logic        ack_ref;
  logic        shut_ref;    // after a time-out, keeps the ring domain's gate shut until the next start
  logic [3:0]  k_q;
  logic        below_floor; // the count is below the floor for this window
  logic        ring_win;    // the window in the ring domain (driven below)

  always_ff @(posedge clk_ref or negedge rrst_n)
    if (!rrst_n) ack_sync <= 2'b00;
    else         ack_sync <= {ack_sync[0], ring_win};
  assign ack_ref = ack_sync[1];

  always_ff @(posedge clk_ref or negedge rrst_n)
    if (!rrst_n) begin
      state     <= IDLE;
      ncyc      <= '0;
      nwait     <= '0;
      win_ref   <= 1'b0;
      clr_ref   <= 1'b0;
      seen_open <= 1'b0;
      shut_ref  <= 1'b0;
      k_q       <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
      fault     <= 1'b0;
    end else begin
      if (ack_ref) seen_open <= 1'b1;
      // Count reference cycles while busy; the wake and the window each load ncyc with 1 first.
      // One shared incrementer is cheaper than one in each state.
      if (busy) ncyc <= ncyc + 16'd1;
      case (state)
        IDLE:
          if (start) begin
            // In IDLE busy is low, so auto_pd alone says the core is down and must wake first.
            if (auto_pd && WAKE > 0) state <= WAKING;
            else                     state <= CLEAR;
            ncyc      <= 16'd1;
            k_q       <= k;
            clr_ref   <= 1'b1;
            seen_open <= 1'b0;
            shut_ref  <= 1'b0;
            busy      <= 1'b1;
            done      <= 1'b0;
            fault     <= 1'b0;
          end
        WAKING: begin            // core powering up, count held clear
          if ((ncyc & 16'(WAKE)) == 16'(WAKE)) state <= CLEAR;
        end
        CLEAR: begin             // one reference cycle of asynchronous clear, gate closed
          state   <= OPEN;
          clr_ref <= 1'b0;
          win_ref <= 1'b1;
          ncyc    <= 16'd1;
        end
        // Time the window by bit k of ncyc, not by a comparator, because every gate is simulated
        // at transistor level in the analog benches.
        OPEN: begin              // window open for 2^k reference cycles
          if (ncyc[k_q]) begin
            win_ref <= 1'b0;
            nwait   <= 4'd1;
            state   <= CLOSE;
          end
        end
        CLOSE: begin             // wait for the ring domain to see the close, at most 8 cycles
          nwait <= nwait + 4'd1;
          if (nwait[3]) begin
            state    <= IDLE;
            busy     <= 1'b0;
            done     <= 1'b1;
            fault    <= 1'b1;
            shut_ref <= 1'b1;   // a ring that starts again must not move the count
          end else if (seen_open && !ack_ref) begin
            state <= SETTLE;
          end
        end
        SETTLE: begin            // one more cycle for the ripple to settle
          state <= IDLE;
          busy  <= 1'b0;
          done  <= 1'b1;
          fault <= below_floor;
        end
        default: begin           // end the conversion with fault, so that busy and en fall
          state   <= IDLE;
          busy    <= 1'b0;
          done    <= 1'b1;
          fault   <= 1'b1;
          win_ref <= 1'b0;
          clr_ref <= 1'b0;
        end
      endcase
    end

  // Power the analog core down between conversions when auto_pd is high.
  assign en = ~auto_pd | busy;

  // Count floor: count * 4 / 2^k < FLOOR_Q2.
  logic [W+1:0] scaled;
  assign scaled      = {count, 2'b00} >> k_q;
  assign below_floor = (scaled < (W+2)'(FLOOR_Q2));

  // ---------------- ring domain ----------------
  logic grst_meta, grst_n;  // reset synchroniser in the ring domain
  always_ff @(posedge clk_ring or negedge rst_n)
    if (!rst_n) {grst_n, grst_meta} <= 2'b00;
    else        {grst_n, grst_meta} <= {grst_meta, 1'b1};

  logic win_meta;  // the window synchronised into the ring domain: win_meta, then ring_win
  always_ff @(posedge clk_ring or negedge grst_n)
    if (!grst_n) {ring_win, win_meta} <= 2'b00;
    else         {ring_win, win_meta} <= {win_meta, win_ref};

  // The gate opens with the synchronised window; after a time-out the reference domain shuts it (the
  // ring was still, so the asynchronous enable meets no edge).
  logic gclk;
  ht_clkgate u_gate (.clk(clk_ring), .en(ring_win & ~shut_ref), .gclk(gclk));

  // Ripple counter: bit 0 toggles on the gated clock, bit i on the fall of bit i-1. A synchronous
  // counter at 10 MHz would draw about twice the counter's 3 uA share. Cleared asynchronously by the ring domain's reset or by clr_ref (a register output, held
  // from the start through the wake and the clear cycle while the gate is closed). The ring
  // domain's reset holds the count at zero until clk_ring has run two edges, by when the gate's
  // latch (which has no reset) has passed a closed enable.
  logic cnt_rst_n;
  assign cnt_rst_n = grst_n & ~clr_ref;
  genvar i;
  generate
    for (i = 0; i < W; i++) begin : g_bit
      logic bclk, q;
      if (i == 0) begin : g_first
        assign bclk = gclk;
      end else begin : g_next
        assign bclk = ~count[i-1];
      end
      always_ff @(posedge bclk or negedge cnt_rst_n)
        if (!cnt_rst_n) q <= 1'b0;
        else            q <= ~q;
      assign count[i] = q;
    end
  endgenerate

endmodule
