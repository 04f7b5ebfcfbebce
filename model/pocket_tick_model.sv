// pocket-tick oscillator model

`timescale 1ns/1ps

module pocket_tick_model #(
  parameter string PARAMS = "model/params/typical.txt",
  parameter real   SCALE  = 1.0
) (
  input  logic       en,
  input  logic [6:0] trim,
  input  real        vdd,
  input  real        temp,
  output logic       clk
);

  localparam int CODES = 128;
  localparam int POINTS = 5;
  localparam int CENTRE = 1;
  localparam int SLOPE = 0;
  localparam int OFFSET = 1;
  localparam int READY = 2;
  localparam int RAMP = 3;

  // Fitted parameters
  // Each of a, b, the ready delay and ramp_k is known at five points: -40, 27 and
  // 125 C at 1.2 V, then 1.08 and 1.32 V at 27 C. Between them it is taken as
  // quadratic in temperature at 1.2 V plus a quadratic supply term at 27 C, with no
  // cross term. R_s is quadratic in temperature through its three ladder runs at
  // every code.
  real temp_points [0:2];
  real vdd_points [0:2];
  real fitted [0:3][0:POINTS-1];
  real rs_kohm_cold [0:CODES-1];
  real rs_kohm_room [0:CODES-1];
  real rs_kohm_hot [0:CODES-1];
  bit  loaded = 1'b0;

  // Read the parameter file
  function automatic void load_parameters();
    int    file, count, code, codes_read;
    string line, key, extra;
    real   value [0:POINTS-1];
    bit    seen_temp, seen_vdd, seen_a, seen_b, seen_ready, seen_ramp;
    bit    seen_code [0:CODES-1];

    if (loaded)
      return;
    file = $fopen(PARAMS, "r");
    if (file == 0)
      $fatal(1, "pocket_tick_model: cannot open parameter file %s", PARAMS);
    for (int index = 0; index < CODES; index++)
      seen_code[index] = 1'b0;
    {seen_temp, seen_vdd, seen_a, seen_b, seen_ready, seen_ramp} = '0;
    codes_read = 0;

    while ($fgets(line, file)) begin
      key = "";
      if ($sscanf(line, "%s", key) < 1 || key.substr(0, 0) == "#")
        continue;

      // Stop on a repeated key, which would otherwise override the first silently
      if ((key == "temp_c" && seen_temp) || (key == "vdd_v" && seen_vdd)
          || (key == "a_pf" && seen_a) || (key == "b_ns" && seen_b)
          || (key == "ready_ns" && seen_ready) || (key == "ramp_k" && seen_ramp))
        $fatal(1, "pocket_tick_model: %s: key '%s' given twice", PARAMS, key);

      if (key == "temp_c" || key == "vdd_v") begin
        count = $sscanf(line, "%s %f %f %f %s", key, value[0], value[1], value[2], extra);
        if (count != 4 || !(value[0] < value[1] && value[1] < value[2]))
          $fatal(1, "pocket_tick_model: %s: bad line '%s'", PARAMS, line);
        for (int index = 0; index < 3; index++)
          if (key == "temp_c") temp_points[index] = value[index];
          else vdd_points[index] = value[index];
        if (key == "temp_c") seen_temp = 1'b1;
        else seen_vdd = 1'b1;
      end

      else if (key == "a_pf" || key == "b_ns" || key == "ready_ns" || key == "ramp_k") begin
        count = $sscanf(line, "%s %f %f %f %f %f %s", key, value[0], value[1], value[2],
                        value[3], value[4], extra);
        if (count != POINTS + 1)
          $fatal(1, "pocket_tick_model: %s: bad line '%s'", PARAMS, line);
        for (int index = 0; index < POINTS; index++)
          fitted[key == "a_pf" ? SLOPE : key == "b_ns" ? OFFSET : key == "ready_ns" ? READY
                 : RAMP][index] = value[index];
        if (key == "a_pf") seen_a = 1'b1;
        else if (key == "b_ns") seen_b = 1'b1;
        else if (key == "ready_ns") seen_ready = 1'b1;
        else seen_ramp = 1'b1;
      end

      else if (key == "rs_kohm") begin
        count = $sscanf(line, "%s %d %f %f %f %s", key, code, value[0], value[1], value[2],
                        extra);
        if (count != 5 || code < 0 || code >= CODES || seen_code[code]
            || value[0] <= 0.0 || value[1] <= 0.0 || value[2] <= 0.0)
          $fatal(1, "pocket_tick_model: %s: bad line '%s'", PARAMS, line);
        rs_kohm_cold[code] = value[0];
        rs_kohm_room[code] = value[1];
        rs_kohm_hot[code] = value[2];
        seen_code[code] = 1'b1;
        codes_read++;
      end

      else
        $fatal(1, "pocket_tick_model: %s: unknown key '%s'", PARAMS, key);
    end
    $fclose(file);

    if (!(seen_temp && seen_vdd && seen_a && seen_b && seen_ready && seen_ramp)
        || codes_read != CODES)
      $fatal(1, "pocket_tick_model: %s is incomplete (%0d of %0d codes)", PARAMS,
             codes_read, CODES);
    loaded = 1'b1;
  endfunction

  // Quadratic through three points
  function automatic real quadratic(input real x0, input real x1, input real x2,
                                    input real y0, input real y1, input real y2,
                                    input real x);
    return y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
         + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
         + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
  endfunction

  // Temperature term at 1.2 V plus supply term at 27 C
  function automatic real surface(input int name, input real temp_now, input real vdd_now);
    return quadratic(temp_points[0], temp_points[1], temp_points[2],
                     fitted[name][0], fitted[name][1], fitted[name][2], temp_now)
         + quadratic(vdd_points[0], vdd_points[1], vdd_points[2],
                     fitted[name][3], fitted[name][CENTRE], fitted[name][4], vdd_now)
         - fitted[name][CENTRE];
  endfunction

  function automatic real rs_kohm(input int code, input real temp_now);
    return quadratic(temp_points[0], temp_points[1], temp_points[2],
                     rs_kohm_cold[code], rs_kohm_room[code], rs_kohm_hot[code], temp_now);
  endfunction

  // Half-period a R_s + b in ns
  function automatic real half_ns(input int code, input real temp_now, input real vdd_now);
    real half;
    load_parameters();
    if (code < 0 || code >= CODES)
      $fatal(1, "pocket_tick_model: trim code %0d is outside 0 to %0d", code, CODES - 1);
    half = SCALE * (surface(SLOPE, temp_now, vdd_now) * rs_kohm(code, temp_now)
                    + surface(OFFSET, temp_now, vdd_now));
    if (!(half > 0.0))
      $fatal(1, "pocket_tick_model: half-period %g ns at code %0d, %g C, %g V", half, code,
             temp_now, vdd_now);
    return half;
  endfunction

  function automatic real frequency_hz(input int code, input real temp_c, input real vdd_v);
    return 1.0e9 / (2.0 * half_ns(code, temp_c, vdd_v));
  endfunction

  function automatic real ready_delay_ns(input real temp_now, input real vdd_now);
    real ready;
    load_parameters();
    ready = surface(READY, temp_now, vdd_now);
    if (ready < 0.0)
      $fatal(1, "pocket_tick_model: ready delay %g ns at %g C, %g V", ready, temp_now, vdd_now);
    return ready;
  endfunction

  function automatic real half_now();
    if ($isunknown(trim))
      $fatal(1, "pocket_tick_model: trim is %b while the oscillator runs", trim);
    return half_ns(int'(trim), temp, vdd);
  endfunction

  function automatic real first_ramp_ns();
    real ramp_k;
    load_parameters();
    ramp_k = surface(RAMP, temp, vdd);
    if (!(ramp_k > 0.0))
      $fatal(1, "pocket_tick_model: first ramp of %g half-periods at %g C, %g V", ramp_k, temp,
             vdd);
    return ramp_k * half_now();
  endfunction

  initial load_parameters();

  // Oscillator
  // The first rising edge comes t_wake = ready delay + ramp_k half-periods after en
  // rises, because the latch is released into a ramp. The circuit's first ramp is not
  // a whole settled half-period, so ramp_k is fitted. EN falling in a low phase stops
  // the clock at once and in a high phase at the end of that phase, as ENI does.
  initial clk = 1'b0;

  always begin
    clk = 1'b0;
    wait (en === 1'b1);

    // Wait for the ready delay, then the first ramp
    fork : wake_up
      #(ready_delay_ns(temp, vdd));
      @(negedge en);
    join_any
    disable wake_up;
    if (en === 1'b1) begin
      fork : first_ramp
        #(first_ramp_ns());
        @(negedge en);
      join_any
      disable first_ramp;
    end

    // Run until EN is low at the end of a phase
    while (en === 1'b1) begin
      clk = 1'b1;
      #(half_now());
      clk = 1'b0;
      if (en !== 1'b1)
        break;
      fork : low_phase
        #(half_now());
        @(negedge en);
      join_any
      disable low_phase;
    end
  end

endmodule
