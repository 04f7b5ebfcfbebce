// pocket-tick model frequency points

`timescale 1ns/1ps

// Icarus 13 rejects a string parameter override that comes from another parameter,
// so the parameter file's path arrives as the macro MODEL_PARAMS
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/params/typical.txt"
`endif

module model_points_tb #(
  parameter int  PERIODS = 4,
  parameter real TIMEOUT_NS = 100000.0
);

  logic       en = 1'b0;
  logic [6:0] trim = '0;
  real        vdd = 1.2;
  real        temp = 27.0;
  logic       clk;

  pocket_tick_model #(.PARAMS(`MODEL_PARAMS)) model (
    .en(en), .trim(trim), .vdd(vdd), .temp(temp), .clk(clk)
  );

  initial begin
    string points_file, line;
    int    file, count, code, index;
    real   temp_c, vdd_v, start, first, second, last;

    if (!$value$plusargs("points=%s", points_file))
      $fatal(1, "model_points_tb: give +points=FILE");
    file = $fopen(points_file, "r");
    if (file == 0)
      $fatal(1, "model_points_tb: cannot open %s", points_file);
    $display("model_points_tb: parameters %s, points %s", `MODEL_PARAMS, points_file);

    index = 0;
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%d %f %f", code, temp_c, vdd_v) != 3)
        $fatal(1, "model_points_tb: bad point line '%s'", line);

      // Set the point with the clock stopped
      trim = code[6:0];
      temp = temp_c;
      vdd = vdd_v;
      #100;

      // Enable and time the rising edges
      en = 1'b1;
      start = $realtime;
      fork : timed
        begin
          @(posedge clk) first = $realtime;
          @(posedge clk) second = $realtime;
          repeat (PERIODS) @(posedge clk);
          last = $realtime;
        end
        begin
          #(TIMEOUT_NS);
          $fatal(1, "model_points_tb: no clock within %g ns at point %0d", TIMEOUT_NS, index);
        end
      join_any
      disable timed;

      $display("point %0d %0d %.3f %.4f %.9e %.6f", index, code, temp_c, vdd_v,
               1.0e9 * PERIODS / (last - second), first - start);

      // Stop the clock before the next point
      en = 1'b0;
      wait (clk === 1'b0);
      index++;
    end
    $fclose(file);
    $display("model_points_tb: %0d points", index);
    $finish;
  end

endmodule
