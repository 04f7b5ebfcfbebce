// Trim search testbench

`timescale 1ns/1ps

`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/params/typical.txt"
`endif

module pocket_tick_trim_tb;

  parameter real SCALE   = 1.0;
  parameter int  AIM_KHZ = 4040;
  parameter real TEMP    = 27.0;
  parameter real VDD     = 1.2;
  parameter int  REF_KHZ = 1000;

  localparam real    REF_HALF_NS   = 500.0e3 / REF_KHZ;
  localparam int     WINDOW        = (1024 * REF_KHZ + 500) / 1000;
  localparam longint WINDOW_PS     = longint'(WINDOW) * (64'd1000000000 / REF_KHZ);
  localparam int     TARGET        = (2 * AIM_KHZ * WINDOW + REF_KHZ) / (2 * REF_KHZ);
  localparam int     FULL          = 8191;
  localparam int     TIMEOUT       = (16 * REF_KHZ + 999) / 1000 > 4 ? (16 * REF_KHZ + 999) / 1000 : 4;
  localparam int     WAKE          = TIMEOUT;
  localparam int     SEARCH_CYCLES = 12 * WINDOW;
  localparam int     RUN_CYCLES    = 200 * WINDOW;

  // Drive the tester clock and controls
  logic       clk_ref = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       load = 1'b0;
  logic [6:0] code_in = 7'd0;
  logic       held_off = 1'b0;
  logic       held_on = 1'b0;
  logic       stand_in = 1'b0;
  logic       stand_in_clk = 1'b0;
  longint     stand_in_period [0:127];
  real        vdd = VDD;
  real        temp = TEMP;

  logic       en_osc, busy, done, error, osc_clk, osc_en, dut_clk;
  logic [6:0] code;

  always #(REF_HALF_NS) clk_ref = !clk_ref;

  // Enable the oscillator as the chip does
  assign osc_en = !held_off && (en_osc || held_on);

  pocket_tick_model #(.PARAMS(`MODEL_PARAMS), .SCALE(SCALE)) oscillator (
    .en(osc_en), .trim(code), .vdd(vdd), .temp(temp), .clk(osc_clk)
  );

  // Stand in for the oscillator with an exact period at every code
  always begin
    if (stand_in && osc_en) begin
      stand_in_clk = 1'b1;
      #(stand_in_period[code] / 2000.0);
      stand_in_clk = 1'b0;
      #(stand_in_period[code] / 2000.0);
    end else begin
      stand_in_clk = 1'b0;
      @(stand_in or osc_en);
    end
  end

  assign dut_clk = stand_in ? stand_in_clk : osc_clk;

  pocket_tick_trim #(.REF_KHZ(REF_KHZ), .AIM_KHZ(AIM_KHZ)) dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .osc_clk(dut_clk), .load(load),
    .code_in(code_in), .en_osc(en_osc), .code(code), .busy(busy), .done(done), .error(error)
  );

  // Results
  string  case_name;
  int     checks = 0;
  int     misses = 0;
  int     unknowns = 0;
  longint low_count [0:127];
  longint high_count [0:127];
  logic [127:0] accept_clean, accept_error;
  logic [127:0] allowed_trial [0:9];
  int     fewest_windows, most_windows;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) $display("pass %s %s %s", case_name, name, detail);
    else begin
      misses++;
      $display("miss %s %s %s", case_name, name, detail);
    end
  endtask

  // Count unknown output bits
  task automatic check_known(input string name);
    int bad;
    logic [10:0] outputs;
    outputs = {en_osc, code, busy, done, error};
    bad = 0;
    for (int i = 0; i < 11; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) bad++;
    unknowns += bad;
    $display("outputs %s %s unknown bits %0d (en_osc %b code %b busy %b done %b error %b)",
             case_name, name, bad, en_osc, code, busy, done, error);
  endtask

  task automatic check_reset_values(input string name);
    check(name, en_osc === 1'b0 && code === 7'd64 && busy === 1'b0 && done === 1'b0 && error === 1'b0,
          $sformatf("en_osc %b code %0d busy %b done %b error %b", en_osc, code, busy, done, error));
  endtask

  // Gated counts per code, from the model's own frequency
  // The model's half-periods are delays at the 1 ps precision of its timescale,
  // so each is rounded to 1 ps (a real-to-integer cast rounds) before the
  // window is divided by the period.
  task automatic compute_counts();
    real    frequency;
    longint half_ps, period_ps;
    for (int c = 0; c < 128; c++) begin
      frequency = oscillator.frequency_hz(c, TEMP, VDD);
      half_ps = longint'(1.0e12 / (2.0 * frequency));
      period_ps = 2 * half_ps;
      low_count[c] = WINDOW_PS / period_ps;
      high_count[c] = low_count[c] + ((WINDOW_PS % period_ps) != 0);
    end
  endtask

  // Count the stand-in over a window
  task automatic stand_in_counts();
    for (int c = 0; c < 128; c++) begin
      low_count[c] = WINDOW_PS / stand_in_period[c];
      high_count[c] = low_count[c] + ((WINDOW_PS % stand_in_period[c]) != 0);
    end
  endtask

  task automatic reading(input int c, input int choice, inout int window, inout bit overflowed, output int count);
    longint edges;
    edges = ((choice >> window) & 1) ? high_count[c] : low_count[c];
    allowed_trial[window][c] = 1'b1;
    window++;
    if (edges > FULL) begin
      overflowed = 1'b1;
      edges = FULL;
    end
    count = int'(edges);
  endtask

  function automatic int distance(input int count);
    return count > TARGET ? count - TARGET : TARGET - count;
  endfunction

  // Codes that a search may end on, over every choice of gated count
  task automatic compute_reference();
    int  code_found, trial, kept_count, next_count, count, window;
    bit  counted, overflowed;
    accept_clean = '0;
    accept_error = '0;
    for (int w = 0; w < 10; w++) allowed_trial[w] = '0;
    fewest_windows = 99;
    most_windows = 0;
    for (int choice = 0; choice < 512; choice++) begin
      code_found = 0;
      counted = 1'b0;
      overflowed = 1'b0;
      window = 0;
      kept_count = 0;
      for (int b = 6; b >= 0; b--) begin
        trial = code_found | (1 << b);
        reading(trial, choice, window, overflowed, count);
        if (count > TARGET) begin
          code_found = trial;
          kept_count = count;
          counted = 1'b1;
        end
      end
      if (code_found != 127) begin
        if (!counted) reading(0, choice, window, overflowed, kept_count);
        reading(code_found + 1, choice, window, overflowed, next_count);
        if (distance(next_count) < distance(kept_count)) code_found = code_found + 1;
      end
      if (overflowed) accept_error[code_found] = 1'b1;
      else accept_clean[code_found] = 1'b1;
      if (window < fewest_windows) fewest_windows = window;
      if (window > most_windows) most_windows = window;
    end
  endtask

  function automatic string code_list(input logic [127:0] mask);
    string text;
    text = "";
    for (int c = 0; c < 128; c++) if (mask[c]) text = {text, $sformatf(" %0d", c)};
    if (text == "") text = " none";
    return text;
  endfunction

  // Window monitor
  int   windows = 0;
  int   search_base = 0;
  int   window_cycles = 0;
  logic [6:0] window_code;
  bit   monitor_on = 1'b1;

  always @(posedge clk_ref) begin
    if (dut.window === 1'b1) begin
      if (window_cycles == 0) begin
        window_code = code;
        if (monitor_on)
          check("trial", windows - search_base < 10 && allowed_trial[windows - search_base][code],
                $sformatf("window %0d at code %0d", windows - search_base, code));
      end else if (monitor_on && code !== window_code)
        check("code_steady", 1'b0, $sformatf("code moved from %0d to %0d inside a window", window_code, code));
      window_cycles++;
    end else if (window_cycles != 0) begin
      windows++;
      if (monitor_on)
        check("window_length", window_cycles == WINDOW, $sformatf("%0d cycles at code %0d", window_cycles, window_code));
      window_cycles = 0;
    end
  end

  // Count check at each decision
  always @(posedge clk_ref) begin
    if (monitor_on && rst_n === 1'b1 && dut.state === dut.DECIDING) begin
      int lowest, highest;
      lowest = low_count[code] > FULL ? FULL : int'(low_count[code]);
      highest = high_count[code] > FULL ? FULL : int'(high_count[code]);
      check("count", dut.measured >= lowest && dut.measured <= highest,
            $sformatf("code %0d count %0d, model %0d to %0d", code, dut.measured, lowest, highest));
    end
  end

  // Run-length watchdog
  int cycles = 0;
  always @(posedge clk_ref) begin
    cycles++;
    if (cycles > RUN_CYCLES) $fatal(1, "watchdog: %s ran past %0d clk_ref cycles", case_name, RUN_CYCLES);
  end

  task automatic pulse_start();
    @(negedge clk_ref) start = 1'b1;
    if (busy !== 1'b1) search_base = windows;
    @(negedge clk_ref) start = 1'b0;
  endtask

  task automatic wait_done(input string name);
    int waited;
    waited = 0;
    while (busy !== 1'b1) begin
      @(posedge clk_ref);
      waited++;
      if (waited > 4) begin
        check(name, 1'b0, "busy never rose");
        return;
      end
    end
    while (!(done === 1'b1 && busy === 1'b0)) begin
      @(posedge clk_ref);
      waited++;
      if (waited > SEARCH_CYCLES)
        $fatal(1, "watchdog: %s %s found no done within %0d clk_ref cycles", case_name, name, SEARCH_CYCLES);
    end
    #1;
  endtask

  // Start a search and judge its result
  task automatic search(input string name);
    int first;
    first = windows;
    pulse_start();
    wait_done(name);
    check(name, (error === 1'b0 && accept_clean[code]) || (error === 1'b1 && accept_error[code]),
          $sformatf("code %0d error %b, model allows%s, with overflow%s", code, error,
                    code_list(accept_clean), code_list(accept_error)));
    check({name, "_windows"}, windows - first >= fewest_windows && windows - first <= most_windows,
          $sformatf("%0d windows, model %0d to %0d", windows - first, fewest_windows, most_windows));
    check({name, "_idle"}, en_osc === 1'b0 && busy === 1'b0, $sformatf("en_osc %b busy %b", en_osc, busy));
  endtask

  task automatic reset_pulse(input int cycles_low);
    @(negedge clk_ref) rst_n = 1'b0;
    repeat (cycles_low) @(negedge clk_ref);
    rst_n = 1'b1;
  endtask

  // Judge a search that ends without CLK
  task automatic check_silent(input string name, input int started, input int ended, input int first);
    check(name, done === 1'b1 && error === 1'b1 && busy === 1'b0 && en_osc === 1'b0 && code === 7'd64,
          $sformatf("done %b error %b busy %b en_osc %b code %0d", done, error, busy, en_osc, code));
    check({name, "_cycles"}, ended - started >= WAKE && ended - started <= WAKE + 2,
          $sformatf("done %0d clk_ref cycles after start", ended - started));
    check({name, "_windows"}, windows == first, $sformatf("%0d windows opened", windows - first));
  endtask

  // Stop the oscillator inside the second window and judge the time-out
  task automatic stop_in_window(input string name);
    int closed;
    pulse_start();
    @(negedge dut.window);
    @(posedge dut.window);
    repeat (500) @(posedge clk_ref);
    held_off = 1'b1;
    @(negedge dut.window);
    closed = cycles;
    wait_done(name);
    check(name, done === 1'b1 && error === 1'b1 && busy === 1'b0 && en_osc === 1'b0 && code === 7'd64,
          $sformatf("done %b error %b busy %b en_osc %b code %0d", done, error, busy, en_osc, code));
    check({name, "_cycles"}, cycles - closed >= TIMEOUT && cycles - closed <= TIMEOUT + 2,
          $sformatf("done %0d clk_ref cycles after the window", cycles - closed));
  endtask

  // Start with the oscillator held off, and let it go late
  task automatic late_search(input string name, input int late_cycles);
    int started, ended, first;
    held_off = 1'b1;
    first = windows;
    pulse_start();
    started = cycles;
    fork
      begin
        repeat (late_cycles) @(posedge clk_ref);
        held_off = 1'b0;
      end
      begin
        wait_done(name);
        ended = cycles;
      end
    join
    check_silent(name, started, ended, first);
  endtask

  // Oscillator that never starts
  task automatic held_off_case();
    int started, first;
    held_off = 1'b1;
    first = windows;
    pulse_start();
    started = cycles;
    wait_done("timeout");
    check_silent("timeout", started, cycles, first);
  endtask

  // Oscillator that stops inside a window, then a clean search
  task automatic stop_mid_case();
    stop_in_window("stopped");
    held_off = 1'b0;
    repeat (20) @(posedge clk_ref);
    search("after_stop");
  endtask

  // Oscillator that starts after the wake wait, then a clean search
  task automatic late_start_case();
    late_search("late", WAKE + 200);
    repeat (20) @(posedge clk_ref);
    search("after_late");
  endtask

  // Stop inside a window, a start whose oscillator wakes late, then a clean search
  task automatic stop_late_case();
    stop_in_window("stopped");
    repeat (20) @(posedge clk_ref);
    late_search("late", WAKE + 20);
    repeat (20) @(posedge clk_ref);
    search("after_late");
  endtask

  // Saturating search on a 10 MHz stand-in, then a clean one on the model
  task automatic overflow_then_clean_case();
    for (int c = 0; c < 128; c++) stand_in_period[c] = 100000;
    stand_in = 1'b1;
    monitor_on = 1'b0;
    pulse_start();
    wait_done("overflow");
    check("overflow", done === 1'b1 && error === 1'b1 && code === 7'd127,
          $sformatf("done %b error %b code %0d", done, error, code));
    stand_in = 1'b0;
    monitor_on = 1'b1;
    window_cycles = 0;
    repeat (20) @(posedge clk_ref);
    search("after_overflow");
  endtask

  // Equal distances in the final choice
  // The stand-in gives exactly 4096 counts at code 40 and 4000 at code 41,
  // which lie 48 either side of the target of 4048 (AIM_KHZ = 3953).
  task automatic tie_case();
    if (REF_KHZ != 1000 || TARGET != 4048) $fatal(1, "tie needs clk_ref 1000 kHz and a target of 4048");
    for (int c = 0; c < 128; c++) stand_in_period[c] = 250000 + 6000 * (c - 40);
    stand_in_counts();
    compute_reference();
    stand_in = 1'b1;
    search("result");
    check("lower_code", code === 7'd40 && error === 1'b0, $sformatf("code %0d error %b", code, error));
  endtask

  // Starts while busy are ignored
  task automatic busy_start_case();
    int first;
    first = windows;
    pulse_start();
    repeat (6) @(posedge clk_ref);
    pulse_start();
    @(posedge dut.window);
    repeat (300) @(posedge clk_ref);
    pulse_start();
    @(negedge dut.window);
    pulse_start();
    @(posedge dut.window);
    @(negedge dut.window);
    repeat (2) @(posedge clk_ref);
    pulse_start();
    wait_done("result");
    check("result", (error === 1'b0 && accept_clean[code]) || (error === 1'b1 && accept_error[code]),
          $sformatf("code %0d error %b, model allows%s, with overflow%s", code, error,
                    code_list(accept_clean), code_list(accept_error)));
    check("result_windows", windows - first >= fewest_windows && windows - first <= most_windows,
          $sformatf("%0d windows, model %0d to %0d", windows - first, fewest_windows, most_windows));
  endtask

  // Reset in a window, released at eight phases of a running clock
  task automatic reset_phases_case();
    real period_ns;
    held_on = 1'b1;
    for (int k = 0; k < 8; k++) begin
      pulse_start();
      repeat (k % 3 + 1) @(negedge dut.window);
      repeat (100 + 37 * k) @(posedge clk_ref);
      monitor_on = 1'b0;
      rst_n = 1'b0;
      #30 check_known($sformatf("reset_running_%0d", k));
      check_reset_values($sformatf("reset_values_%0d", k));
      repeat (2) @(posedge clk_ref);
      period_ns = 1.0e9 / oscillator.frequency_hz(code, TEMP, VDD);
      @(posedge osc_clk);
      #(period_ns * k / 8.0 + 0.013) rst_n = 1'b1;
      window_cycles = 0;
      repeat (3) @(posedge clk_ref);
      #1 check_known($sformatf("released_running_%0d", k));
      check_reset_values($sformatf("released_values_%0d", k));
      monitor_on = 1'b1;
      search($sformatf("search_after_%0d", k));
    end
  endtask

  // Reset while the oscillator finishes its last high phase
  task automatic reset_stopping_case();
    pulse_start();
    @(negedge dut.window);
    @(posedge dut.window);
    repeat (500) @(posedge clk_ref);
    monitor_on = 1'b0;
    @(posedge osc_clk);
    #10 rst_n = 1'b0;
    #20 check_known("reset_stopping");
    check_reset_values("reset_values");
    rst_n = 1'b1;
    check("clock_running", osc_clk === 1'b1, $sformatf("osc_clk %b as rst_n rises", osc_clk));
    window_cycles = 0;
    repeat (3) @(posedge clk_ref);
    #1 check_known("released_stopping");
    check_reset_values("released_values");
    monitor_on = 1'b1;
    search("search_after");
  endtask

  // Code taken from code_in, and held
  task automatic load_case();
    logic [6:0] found;
    code_in = 7'd37;
    @(negedge clk_ref) load = 1'b1;
    @(negedge clk_ref) load = 1'b0;
    check("load_idle", code === 7'd37 && done === 1'b0 && busy === 1'b0, $sformatf("code %0d", code));
    fork
      search("search");
      begin
        @(posedge dut.window);
        code_in = 7'd5;
        @(negedge clk_ref) load = 1'b1;
        repeat (3) @(negedge clk_ref);
        load = 1'b0;
      end
    join
    found = code;
    repeat (500) @(posedge clk_ref);
    check("code_held", code === found && done === 1'b1, $sformatf("code %0d after %0d", code, found));
    code_in = 7'd99;
    @(negedge clk_ref) load = 1'b1;
    @(negedge clk_ref) load = 1'b0;
    check("load_after_search", code === 7'd99, $sformatf("code %0d", code));
    reset_pulse(2);
    #1 check_reset_values("reset_after_load");
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case= given");
    $display("case %s target %0d window %0d scale %f aim %0d kHz clk_ref %0d kHz temp %f vdd %f",
             case_name, TARGET, WINDOW, SCALE, AIM_KHZ, REF_KHZ, TEMP, VDD);

    // Assert reset with the oscillator stopped
    #5 rst_n = 1'b0;
    #20;
    check_known("reset_stopped");
    check_reset_values("reset_values");
    compute_counts();
    compute_reference();
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    #1 check_known("released_stopped");

    // Run the case
    if (case_name == "probe")
      for (int c = 0; c < 128; c++) $display("frequency %0d %.9e", c, oscillator.frequency_hz(c, TEMP, VDD));
    else if (case_name == "search") search("result");
    else if (case_name == "held_off") held_off_case();
    else if (case_name == "busy_start") busy_start_case();
    else if (case_name == "reset_phases") reset_phases_case();
    else if (case_name == "reset_stopping") reset_stopping_case();
    else if (case_name == "load") load_case();
    else if (case_name == "stop_mid") stop_mid_case();
    else if (case_name == "late_start") late_start_case();
    else if (case_name == "stop_late") stop_late_case();
    else if (case_name == "overflow_then_clean") overflow_then_clean_case();
    else if (case_name == "tie") tie_case();
    else $fatal(1, "unknown case %s", case_name);

    if (case_name != "probe" && checks == 0) $fatal(1, "case %s made no checks", case_name);
    $display("reset_unknowns %s %0d", case_name, unknowns);
    $display("end %s checks %0d misses %0d", case_name, checks, misses);
    $finish;
  end

endmodule
