// Masvarel VCO control

module vco_ctrl #(
  parameter int WINDOW = 256,
  parameter int COUNT_BITS = 12,
  // X and bias settle in 11.1 ns after a band change (slow_cold, extracted). Four cycles are
  // 40 ns at the fastest reference (100 MHz), 3.6 times that.
  parameter int BAND_WAIT = 4,
  // The held CTRL settles through 1 kOhm and 20 pF (20 ns). The 0.8 V step between the ends
  // needs 134 ns to come within 1 mV, and 32 cycles are 320 ns at 100 MHz, 2.4 times that.
  parameter int HOLD_WAIT = 32
) (
  input  logic                  clk_ref,
  input  logic                  rst_n,
  input  logic                  fdiv,
  input  logic                  load,
  input  logic [3:0]            band_set,
  input  logic [2:0]            trim_set,
  input  logic                  enable_set,
  input  logic                  search,
  input  logic [COUNT_BITS-1:0] target,
  output logic [3:0]            b,
  output logic [2:0]            t,
  output logic                  en,
  output logic                  ctrl_hold,
  output logic                  ctrl_high,
  output logic                  busy
);

  // A count read at a reference edge is the Gray count as the synchronizer sampled it two
  // cycles earlier. Every wait is lengthened by three cycles, one more than that, so that no
  // counted FDIV edge falls inside the wait.
  localparam int SYNC_DELAY = 3;
  localparam int FIRST_WAIT = (HOLD_WAIT > BAND_WAIT ? HOLD_WAIT : BAND_WAIT) + SYNC_DELAY;
  localparam int LONGEST = FIRST_WAIT > WINDOW ? FIRST_WAIT : WINDOW;
  localparam int TIMER_BITS = $clog2(LONGEST);

  // A band's two counts add up in the window count, so it runs one bit wider than target.
  localparam int SUM_BITS = COUNT_BITS + 1;

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;

  // reset release, one synchronizer a domain
  logic [1:0] ref_reset_sync, fdiv_reset_sync;
  logic ref_rst_n, fdiv_rst_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset_sync <= '0;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge fdiv or negedge rst_n)
    if (!rst_n) fdiv_reset_sync <= '0;
    else fdiv_reset_sync <= {fdiv_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];
  assign fdiv_rst_n = fdiv_reset_sync[1];

  // FDIV edge counter, Gray coded for the crossing
  logic [SUM_BITS-1:0] fdiv_binary, fdiv_gray;

  always_ff @(posedge fdiv or negedge fdiv_rst_n)
    if (!fdiv_rst_n) begin
      fdiv_binary <= '0;
      fdiv_gray <= '0;
    end else begin
      fdiv_binary <= fdiv_binary + 1'b1;
      fdiv_gray <= fdiv_binary ^ (fdiv_binary >> 1);
    end

  // Gray count into the reference domain
  logic [SUM_BITS-1:0] gray_meta, gray_sync, fdiv_count;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= fdiv_gray;
      gray_sync <= gray_meta;
    end

  assign fdiv_count[SUM_BITS-1] = gray_sync[SUM_BITS-1];
  for (genvar i = 0; i < SUM_BITS - 1; i++) begin : gray_to_binary
    assign fdiv_count[i] = fdiv_count[i+1] ^ gray_sync[i];
  end

  // The second window of a band starts its count at the first window's count, so that it ends
  // on the sum of both, the count at the band's centre over two windows.
  logic [SUM_BITS-1:0] window_start, window_count, first_count, window_distance, saved_distance;
  logic [SUM_BITS:0] difference;
  logic above;

  assign window_count = fdiv_count - window_start;
  assign difference = {1'b0, window_count} - {1'b0, target, 1'b0};
  assign above = !difference[SUM_BITS];
  assign window_distance = above ? difference[SUM_BITS-1:0] : -difference[SUM_BITS-1:0];

  // search state
  state_t state;
  logic [TIMER_BITS-1:0] timer;
  logic [1:0] bit_index;
  logic neighbour, second_end;
  logic [3:0] saved_band, kept_band;
  logic enable_code, search_last, start, counting;

  assign start = search && !search_last && en && !busy;
  assign counting = state == COUNT;
  assign kept_band = above ? b : b & ~(4'b0001 << bit_index);

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      b <= '0;
      t <= '0;
      en <= 1'b0;
      enable_code <= 1'b0;
      ctrl_hold <= 1'b0;
      ctrl_high <= 1'b0;
      busy <= 1'b0;
      search_last <= 1'b0;
      state <= IDLE;
      timer <= '0;
      bit_index <= '0;
      neighbour <= 1'b0;
      second_end <= 1'b0;
      window_start <= '0;
      first_count <= '0;
      saved_distance <= '0;
      saved_band <= '0;
    end else begin
      search_last <= search;

      // load codes now, enable one cycle later, disable at once
      if (load) begin
        b <= band_set;
        t <= trim_set;
        enable_code <= enable_set;
        en <= enable_code && enable_set;
        ctrl_hold <= 1'b0;
        ctrl_high <= 1'b0;
        busy <= 1'b0;
        state <= IDLE;
      end else begin
        en <= enable_code;

        // start with the MSB trial and the loop held at the low end
        if (start) begin
          b <= 4'b1000;
          bit_index <= 2'd3;
          neighbour <= 1'b0;
          second_end <= 1'b0;
          ctrl_hold <= 1'b1;
          ctrl_high <= 1'b0;
          busy <= 1'b1;
          timer <= TIMER_BITS'(FIRST_WAIT - 1);
          state <= SETTLE;
        end

        case (state)
          IDLE: ;

          // wait out the band or CTRL change, then mark the window start
          SETTLE:
            if (timer == 0) begin
              window_start <= second_end ? fdiv_count - first_count : fdiv_count;
              timer <= TIMER_BITS'(WINDOW - 1);
              state <= COUNT;
            end else begin
              timer <= timer - 1'b1;
            end

          // After a band's first window CTRL moves to the other end. The next band starts at
          // that end, so each band change costs one CTRL step, not two.
          COUNT:
            if (timer != 0) begin
              timer <= timer - 1'b1;
            end else if (!second_end) begin
              first_count <= window_count;
              second_end <= 1'b1;
              ctrl_high <= !ctrl_high;
              timer <= TIMER_BITS'(HOLD_WAIT + SYNC_DELAY - 1);
              state <= SETTLE;

            // decide on the band at the end of its second window
            end else if (!neighbour) begin
              second_end <= 1'b0;
              saved_band <= b;
              saved_distance <= window_distance;
              timer <= TIMER_BITS'(BAND_WAIT + SYNC_DELAY - 1);
              state <= SETTLE;
              if (bit_index != 0) begin
                b <= kept_band | (4'b0001 << (bit_index - 1'b1));
                bit_index <= bit_index - 1'b1;
              end else if (above && b == 4'd15) begin
                ctrl_hold <= 1'b0;
                ctrl_high <= 1'b0;
                busy <= 1'b0;
                state <= IDLE;
              end else begin
                b <= above ? b + 1'b1 : kept_band;
                neighbour <= 1'b1;
              end
            end else begin
              if (window_distance > saved_distance)
                b <= saved_band;
              second_end <= 1'b0;
              ctrl_hold <= 1'b0;
              ctrl_high <= 1'b0;
              busy <= 1'b0;
              state <= IDLE;
            end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
