// vco_ctrl testbench on the band table

`timescale 1ns/1fs

module vco_ctrl_tb;

  // reference and window, 5 MHz of VCO frequency a count
  parameter real REF_MHZ = 40.0;
  parameter int WINDOW = 256;
  localparam real REF_PERIOD = 1000.0 / REF_MHZ;
  localparam int COUNT_BITS = 12;
  localparam int BANDS = 16;
  localparam int CORNERS = 3;
  localparam int POINTS = 9;

  // loop filter: 1 kOhm and 20 pF when held at either end of CTRL, the closed loop otherwise
  localparam real HOLD_LOW = 0.2;
  localparam real HOLD_HIGH = 1.0;
  localparam real HOLD_TAU = 20.0;
  localparam real LOOP_TAU = 2000.0;
  localparam real CTRL_RAIL = 1.2;
  localparam real HELD_TOLERANCE = 1e-3;

  // X and bias settling after a band change, with the 2x margin that the waits must keep
  localparam real BAND_SETTLE_NS = 2 * 11.1;

  // A chosen band must hold the target at least 10% of its frequency range inside either end.
  localparam real MARGIN = 0.1;

  // DUT
  logic clk_ref = 1'b0, rst_n = 1'b0, fdiv = 1'b0;
  logic load = 1'b0, enable_set = 1'b0, search = 1'b0;
  logic [3:0] band_set = '0;
  logic [2:0] trim_set = '0;
  logic [COUNT_BITS-1:0] target = '0;
  logic [3:0] b;
  logic [2:0] t;
  logic en, ctrl_hold, ctrl_high, busy;

  vco_ctrl #(.WINDOW(WINDOW), .COUNT_BITS(COUNT_BITS)) dut (.*);

  // band table: each band's frequency at POINTS control voltages, from the extracted transistors
  string corner_name [0:CORNERS-1];
  real ctrl_point [0:POINTS-1];
  real f_ghz [0:CORNERS*BANDS*POINTS-1];
  `include "band_table.svh"

  int corner = 0;
  int failures = 0;
  real least_inside = 1.0;
  bit closed_loop = 1'b0;
  bit quiet = 1'b0;
  int closed_searches = 0, closed_misses = 0;
  bit search_missed;

  // With the loop left closed, a failure marks the search as missed.
  task automatic fail(input string message);
    if (closed_loop) begin
      search_missed = 1'b1;
    end else begin
      failures++;
      if (failures <= 20) $display("FAIL %.1f ns: %s", $realtime, message);
    end
  endtask

  // VCO from the table, linear between its points and along the end segments beyond them
  function automatic real point_ghz(input int band, input int point);
    return f_ghz[(corner * BANDS + band) * POINTS + point];
  endfunction

  function automatic real top(input int band);
    return point_ghz(band, 0);
  endfunction

  function automatic real bottom(input int band);
    return point_ghz(band, POINTS - 1);
  endfunction

  function automatic real clamp(input real value, input real low, input real high);
    return value < low ? low : value > high ? high : value;
  endfunction

  function automatic real vco_ghz(input int band, input real ctrl_v);
    real v = clamp(ctrl_v, 0.0, CTRL_RAIL);
    int point = 0;
    while (point < POINTS - 2 && v > ctrl_point[point + 1]) point++;
    return point_ghz(band, point) + (point_ghz(band, point + 1) - point_ghz(band, point))
           * (v - ctrl_point[point]) / (ctrl_point[point + 1] - ctrl_point[point]);
  endfunction

  function automatic real ctrl_for(input int band, input real ghz);
    int point = 0;
    while (point < POINTS - 2 && ghz < point_ghz(band, point + 1)) point++;
    return ctrl_point[point] + (ctrl_point[point + 1] - ctrl_point[point])
           * (point_ghz(band, point) - ghz) / (point_ghz(band, point) - point_ghz(band, point + 1));
  endfunction

  // CTRL from the loop filter, exact between events
  real ctrl = 0.6, ctrl_time = 0.0, wanted_ghz = 4.9;
  bit model_held = 1'b0, model_high = 1'b0;
  int model_band = 0;

  function automatic real held_level(input logic high);
    return high === 1'b1 ? HOLD_HIGH : HOLD_LOW;
  endfunction

  task automatic advance_ctrl;
    real goal, tau;
    if (model_held) begin
      goal = held_level(model_high);
      tau = HOLD_TAU;
    end else begin
      goal = clamp(ctrl_for(model_band, wanted_ghz), 0.0, CTRL_RAIL);
      tau = LOOP_TAU;
    end
    ctrl = goal + (ctrl - goal) * $exp(-($realtime - ctrl_time) / tau);
    ctrl_time = $realtime;
    model_held = ctrl_hold === 1'b1 && !closed_loop;
    model_high = ctrl_high === 1'b1;
    model_band = $isunknown(b) ? 0 : b;
  endtask

  always @(ctrl_hold or ctrl_high or b) advance_ctrl();

  // clocks: FDIV at f_VCO / 32 with its own edges
  always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

  bit table_loaded = 1'b0;
  real fdiv_half = 3.0;

  // start FDIV once the table is loaded, since an empty table has no frequency
  initial begin
    wait (table_loaded);
    forever begin
      advance_ctrl();
      fdiv_half = 16.0 / vco_ghz(model_band, ctrl);
      #(fdiv_half) fdiv = ~fdiv;
    end
  end

  // monitor the hold, the settling and the counts
  real band_time = 0.0, hold_time = 0.0, level_time = 0.0;
  real ctrl_seen [0:3];
  real window_level;
  logic [3:0] window_band, pair_band;
  logic pair_high;
  bit in_window = 1'b0, pair_open = 1'b0;
  int windows = 0;

  always @(b) band_time = $realtime;
  always @(posedge ctrl_hold) hold_time = $realtime;
  always @(ctrl_high) level_time = $realtime;

  // Each band is counted once at each end of CTRL, and a search ends on a whole pair.
  always @(posedge busy) pair_open = 1'b0;
  always @(negedge busy)
    if (pair_open && load !== 1'b1) fail("a search ended with a band counted at one end only");

  always @(negedge clk_ref) begin
    real capture, first_edge, settled_from;
    ctrl_seen[3] = ctrl_seen[2];
    ctrl_seen[2] = ctrl_seen[1];
    ctrl_seen[1] = ctrl_seen[0];
    advance_ctrl();
    ctrl_seen[0] = ctrl;
    if (busy === 1'b1 && ctrl_hold !== 1'b1)
      fail("ctrl_hold is low during a search");
    if (ctrl_hold === 1'b0 && ctrl_high !== 1'b0)
      fail("ctrl_high is not low while CTRL is not held");

    // The count read at the capture edge was sampled two reference periods earlier, and a bit
    // caught changing can add the FDIV edge just before that.
    if (dut.counting && !in_window) begin
      windows++;
      window_band = b;
      window_level = held_level(ctrl_high);
      capture = $realtime - REF_PERIOD / 2;
      first_edge = capture - 2 * REF_PERIOD - 2 * fdiv_half;
      settled_from = hold_time > level_time ? hold_time : level_time;
      if (first_edge - band_time < BAND_SETTLE_NS || first_edge - band_time < dut.BAND_WAIT * REF_PERIOD)
        fail($sformatf("count starts %.1f ns after the band change", first_edge - band_time));
      if (first_edge - settled_from < dut.HOLD_WAIT * REF_PERIOD)
        fail($sformatf("count starts %.1f ns after the hold or its level changed", first_edge - settled_from));
      for (int i = 0; i < 4; i++)
        if (ctrl_seen[i] > window_level + HELD_TOLERANCE || ctrl_seen[i] < window_level - HELD_TOLERANCE)
          fail($sformatf("CTRL is %.4f V before a count at %.1f V", ctrl_seen[i], window_level));
      if (!pair_open) begin
        pair_band = b;
        pair_high = ctrl_high;
      end else if (b !== pair_band || ctrl_high === pair_high) begin
        fail($sformatf("a count in band %0d does not pair with band %0d's at its other end", b, pair_band));
      end
      pair_open = !pair_open;
    end
    if (dut.counting) begin
      if (ctrl_hold !== 1'b1) fail("ctrl_hold is low during a count");
      if (b !== window_band) fail("the band changes during a count");
      if (ctrl_seen[0] > window_level + HELD_TOLERANCE || ctrl_seen[0] < window_level - HELD_TOLERANCE)
        fail($sformatf("CTRL is %.4f V during a count at %.1f V", ctrl, window_level));
    end
    in_window = dut.counting;
  end

  // registers, enable sequencing and reset values
  task automatic expect_outputs(input string step, input logic [3:0] band, input logic [2:0] trim,
                                input logic enable);
    if (b !== band || t !== trim || en !== enable)
      fail($sformatf("%s: b %b t %b en %b, expected %b %b %b", step, b, t, en, band, trim, enable));
  endtask

  task automatic load_codes(input logic [3:0] band, input logic [2:0] trim, input logic enable,
                            input int cycles);
    @(negedge clk_ref);
    load = 1'b1;
    band_set = band;
    trim_set = trim;
    enable_set = enable;
    repeat (cycles) @(negedge clk_ref);
    load = 1'b0;
  endtask

  task automatic check_registers;
    $display("registers and enable sequencing");
    if (b !== 4'd0 || t !== 3'd0 || en !== 1'b0 || ctrl_hold !== 1'b0 || ctrl_high !== 1'b0 || busy !== 1'b0)
      fail("outputs after reset are not all zero");

    // codes at edge k, en at edge k+1
    fork
      load_codes(4'd5, 3'd3, 1'b1, 1);
      begin
        @(posedge load);
        @(posedge clk_ref) #1;
        expect_outputs("codes loaded", 4'd5, 3'd3, 1'b0);
        @(posedge clk_ref) #1;
        expect_outputs("one cycle later", 4'd5, 3'd3, 1'b1);
      end
    join

    // new codes while running keep en
    fork
      load_codes(4'd9, 3'd6, 1'b1, 1);
      begin
        @(posedge load);
        @(posedge clk_ref) #1;
        expect_outputs("codes changed while enabled", 4'd9, 3'd6, 1'b1);
      end
    join

    // disable drops en on the loading edge
    fork
      load_codes(4'd9, 3'd6, 1'b0, 1);
      begin
        @(posedge load);
        @(posedge clk_ref) #1;
        expect_outputs("disabled", 4'd9, 3'd6, 1'b0);
      end
    join

    // search is ignored while disabled
    @(negedge clk_ref) search = 1'b1;
    @(negedge clk_ref) search = 1'b0;
    repeat (4) @(negedge clk_ref);
    if (busy !== 1'b0 || b !== 4'd9) fail("a search started with en low");

    // load held for three cycles enables one cycle after its first edge
    fork
      load_codes(4'd2, 3'd4, 1'b1, 3);
      begin
        @(posedge load);
        @(posedge clk_ref) #1;
        expect_outputs("held load, first edge", 4'd2, 3'd4, 1'b0);
        @(posedge clk_ref) #1;
        expect_outputs("held load, second edge", 4'd2, 3'd4, 1'b1);
      end
    join
    repeat (2) @(negedge clk_ref);
  endtask

  // a load ends a running search on its edge
  task automatic check_abort;
    $display("load during a search");
    @(negedge clk_ref) search = 1'b1;
    @(negedge clk_ref) search = 1'b0;
    repeat (100) @(negedge clk_ref);
    if (busy !== 1'b1 || ctrl_hold !== 1'b1) fail("the search did not start");
    fork
      load_codes(4'd8, 3'd4, 1'b1, 1);
      begin
        @(posedge load);
        @(posedge clk_ref) #1;
        expect_outputs("load during a search", 4'd8, 3'd4, 1'b1);
        if (busy !== 1'b0 || ctrl_hold !== 1'b0) fail("a load left the search running");
      end
    join
    repeat (2) @(negedge clk_ref);
  endtask

  // one search and its result
  function automatic int count_for(input real ghz);
    return $rtoi(ghz * 1000.0 / 32.0 * WINDOW / REF_MHZ + 0.5);
  endfunction

  task automatic run_search(input real ghz, input int edge_band, input string label);
    int cycles, band;
    real ctrl_needed, depth, wanted;
    wanted_ghz = ghz;
    search_missed = 1'b0;
    advance_ctrl();
    target = count_for(ghz);
    @(negedge clk_ref) search = 1'b1;
    @(negedge clk_ref) search = 1'b0;
    if (busy !== 1'b1) fail($sformatf("%s: busy did not rise", label));
    cycles = 0;
    while (busy === 1'b1 && cycles < 16 * (WINDOW + 64)) begin
      @(negedge clk_ref);
      cycles++;
    end
    if (busy !== 1'b0) begin
      fail($sformatf("%s: the search did not finish", label));
      return;
    end
    if (ctrl_hold !== 1'b0) fail($sformatf("%s: ctrl_hold stays high after the search", label));
    if (t !== 3'd4 || en !== 1'b1) fail($sformatf("%s: the search moved t or en", label));

    // judge the band by how far inside its ends the target lies, and at the CTRL it will need
    band = b;
    ctrl_needed = ctrl_for(band, ghz);
    depth = ghz - bottom(band) < top(band) - ghz ? ghz - bottom(band) : top(band) - ghz;
    depth = depth / (top(band) - bottom(band));
    if (edge_band >= 0) begin
      // No band holds a target this close to the range's end with the margin.
      wanted = 0.0;
      if (band != edge_band) fail($sformatf("%s: band %0d, expected %0d", label, band, edge_band));
    end else begin
      wanted = MARGIN;
      if (!closed_loop && depth < least_inside) least_inside = depth;
    end
    if (closed_loop) begin
      closed_searches++;
      if (depth < wanted) closed_misses++;
    end else if (depth < wanted)
      fail($sformatf("%s: %.4f GHz in band %0d lies %.1f%% of its range inside its ends (CTRL %.3f V), under %.0f%%",
                     label, ghz, band, 100 * depth, ctrl_needed, 100 * wanted));
    if (!quiet)
      $display("  %-22s %.4f GHz: band %2d, %5.1f%% inside, CTRL %.3f V", label, ghz, band, 100 * depth,
               ctrl_needed);

    // the result holds once the loop closes
    repeat (3) @(negedge clk_ref);
    if (b !== band) fail($sformatf("%s: the band moved after the search", label));
  endtask

  // targets: the band's range, edges and boundaries
  task automatic run_targets;
    real centre, range;
    for (int i = 0; i <= 30; i++)
      run_search(4.75 + 0.01 * i, -1, $sformatf("%0d MHz", 4750 + 10 * i));
    range = top(0) - bottom(0);
    run_search(top(0) - 0.02 * range, 0, "top of band 0");
    run_search(top(0) - 0.15 * range, -1, "near top of band 0");
    range = top(BANDS - 1) - bottom(BANDS - 1);
    run_search(bottom(BANDS - 1) + 0.02 * range, BANDS - 1, "bottom of band 15");
    run_search(bottom(BANDS - 1) + 0.15 * range, -1, "near bottom of band 15");
    for (int band = 0; band < BANDS - 1; band++) begin
      centre = (top(band) + bottom(band) + top(band + 1) + bottom(band + 1)) / 4;
      run_search(centre, -1, $sformatf("between %0d and %0d", band, band + 1));
      run_search(bottom(band), -1, $sformatf("bottom of band %0d", band));
      run_search(top(band + 1), -1, $sformatf("top of band %0d", band + 1));
    end
  endtask

  initial begin
    int previous;
    load_band_table();
    for (int point = 1; point < POINTS; point++)
      if (!(ctrl_point[point] > ctrl_point[point - 1]))
        $fatal(1, "the band table's control points do not rise at point %0d", point);
    for (int index = 0; index < CORNERS * BANDS * POINTS; index++)
      if (!(f_ghz[index] > 1.0 && (index % POINTS == 0 || f_ghz[index] < f_ghz[index - 1])))
        $fatal(1, "band table entry %0d does not fall with CTRL", index);
    table_loaded = 1'b1;

    // reset
    #(3 * REF_PERIOD) rst_n = 1'b1;
    repeat (4) @(negedge clk_ref);
    check_registers();

    // enable at tail code 4 and search every corner's targets
    load_codes(4'd8, 3'd4, 1'b1, 1);
    repeat (2) @(negedge clk_ref);
    check_abort();
    for (corner = 0; corner < CORNERS; corner++) begin
      previous = failures;
      $display("%s: band search", corner_name[corner]);
      run_targets();
      $display("%s: %0d failures", corner_name[corner], failures - previous);
    end

    // The same search with the loop left closed must miss.
    $display("typical: band search with the loop left closed");
    corner = 0;
    closed_loop = 1'b1;
    quiet = 1'b1;
    advance_ctrl();
    run_targets();
    closed_loop = 1'b0;
    $display("closed-loop searches whose band misses the margin: %0d of %0d",
             closed_misses, closed_searches);
    if (closed_misses == 0) fail("every search with the loop left closed found a band with margin");

    $display("least_inside_pct = %.2f", 100 * least_inside);
    $display("counts = %0d", windows);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
