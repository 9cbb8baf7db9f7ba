module kelf_trim #(
    parameter int CLOCK_HZ = 50_000_000,
    parameter int SETTLE_NS = 2000,
    parameter int TIMEOUT_NS = 20_000
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic        [4:0] stored_code,
    input  logic        [7:0] phase,
    input  logic        [4:0] phase_code,
    input  logic              phase_valid,
    output logic              measure,
    output logic        [4:0] trim,
    output logic              done,
    output logic              timeout
);

  // clocks from a code change to its measure pulse, rounded up
  localparam int SETTLE_CLOCKS = ((CLOCK_HZ / 1000) * SETTLE_NS + 999_999) / 1_000_000;
  localparam int COUNT_BITS = $clog2(SETTLE_CLOCKS + 1);

  // clocks from a measure pulse to giving up on its word; the tester needs 8 cycles of the tone
  // (3.2 us) and its own latency, so the wait has a counter of its own, wider than the settle count
  localparam int TIMEOUT_CLOCKS = ((CLOCK_HZ / 1000) * TIMEOUT_NS + 999_999) / 1_000_000;
  localparam int WAIT_BITS = $clog2(TIMEOUT_CLOCKS + 1);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    LISTEN,
    DECIDE,
    HOLD
  } state_t;

  state_t                  state;
  logic              [1:0] release_chain;
  logic                    reset_n;
  logic                    owned;
  logic                    start_seen;
  logic              [4:0] code;
  logic              [4:0] base;
  logic              [2:0] bit_index;
  logic              [4:0] trial_bit;
  logic  [COUNT_BITS-1:0] count;
  logic   [WAIT_BITS-1:0] waited;
  logic signed       [7:0] kept_phase;
  logic signed       [7:0] dropped_phase;
  logic                    any_kept;
  logic                    any_dropped;
  logic signed       [7:0] word;
  logic                    taken;
  logic              [7:0] kept_size;
  logic              [7:0] dropped_size;

  // rst_n clears at once and is released two clocks later on clk, so that every
  // register leaves reset on the same edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_chain <= 2'b00;
    else release_chain <= {release_chain[0], 1'b1};
  end

  assign reset_n = release_chain[1];

  // trim follows stored_code until the first search takes it over
  assign trim = owned ? code : stored_code;

  assign trial_bit = 5'd1 << bit_index;

  // the port stays unsigned because the flow's netlist reader rejects signed ports
  assign word = phase;

  // a word counts only after the pulse and only for the code on trim
  assign taken = state == LISTEN && !measure && phase_valid && phase_code == code;

  // magnitudes as unsigned, so that -128 reads as 128
  assign kept_size = kept_phase[7] ? 8'(-kept_phase) : 8'(kept_phase);
  assign dropped_size = dropped_phase[7] ? 8'(-dropped_phase) : 8'(dropped_phase);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      owned <= 1'b0;
      start_seen <= 1'b0;
      code <= 5'd0;
      base <= 5'd0;
      bit_index <= 3'd0;
      count <= '0;
      waited <= '0;
      kept_phase <= 8'sd0;
      dropped_phase <= 8'sd0;
      any_kept <= 1'b0;
      any_dropped <= 1'b0;
      measure <= 1'b0;
      done <= 1'b0;
      timeout <= 1'b0;
    end else begin
      start_seen <= start;
      measure <= 1'b0;

      // a rising start restarts the search from any state
      if (start && !start_seen) begin
        state <= SETTLE;
        owned <= 1'b1;
        code <= 5'd16;
        base <= 5'd0;
        bit_index <= 3'd4;
        count <= '0;
        any_kept <= 1'b0;
        any_dropped <= 1'b0;
        done <= 1'b0;
        timeout <= 1'b0;
      end else begin
        case (state)
          SETTLE: begin
            count <= count + 1'b1;
            if (count == COUNT_BITS'(SETTLE_CLOCKS - 1)) begin
              measure <= 1'b1;
              waited <= '0;
              state <= LISTEN;
            end
          end

          // keep the bit when the word is at or below zero; base == code marks the
          // measurement of code 0 after every bit was dropped
          LISTEN: begin
            waited <= waited + 1'b1;

            // a word that never comes gives the trim back to stored_code
            if (!taken && waited == WAIT_BITS'(TIMEOUT_CLOCKS - 1)) begin
              owned <= 1'b0;
              done <= 1'b1;
              timeout <= 1'b1;
              state <= HOLD;
            end

            if (taken) begin
              if (base == code) begin
                kept_phase <= word;
                any_kept <= 1'b1;
                state <= DECIDE;
              end else if (word <= 8'sd0) begin
                base <= code;
                kept_phase <= word;
                any_kept <= 1'b1;
              end else begin
                dropped_phase <= word;
                any_dropped <= 1'b1;
              end
              if (base != code) begin
                if (bit_index == 3'd0) begin
                  state <= DECIDE;
                end else begin
                  bit_index <= bit_index - 1'b1;
                  code <= (word <= 8'sd0 ? code : base) | (trial_bit >> 1);
                  count <= '0;
                  state <= SETTLE;
                end
              end
            end
          end

          // the last dropped trial is always base + 1, and the last kept one is base
          DECIDE: begin
            if (!any_dropped) begin
              code <= base;
              done <= 1'b1;
              state <= HOLD;
            end else if (!any_kept) begin
              code <= 5'd0;
              count <= '0;
              state <= SETTLE;
            end else begin
              code <= dropped_size < kept_size ? base + 1'b1 : base;
              done <= 1'b1;
              state <= HOLD;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
