// pocket-tick model enable and trim test

`timescale 1ns/1ps

module model_enable_tb;

  logic       en = 1'b0;
  logic [6:0] trim = 7'd10;
  real        vdd = 1.2;
  real        temp = 27.0;
  logic       clk;
  logic       clk_scaled;

  pocket_tick_model #(.PARAMS(`MODEL_PARAMS)) model (
    .en(en), .trim(trim), .vdd(vdd), .temp(temp), .clk(clk)
  );
  pocket_tick_model #(.PARAMS(`MODEL_PARAMS), .SCALE(2.0)) scaled (
    .en(1'b0), .trim(trim), .vdd(vdd), .temp(temp), .clk(clk_scaled)
  );

  always @(posedge clk) $display("rise %.3f", $realtime);
  always @(negedge clk) $display("fall %.3f", $realtime);

  initial begin
    $display("frequency %.6f", model.frequency_hz(10, 27.0, 1.2));
    $display("frequency_hot %.6f", model.frequency_hz(10, 125.0, 1.32));
    $display("frequency_scaled %.6f", scaled.frequency_hz(10, 27.0, 1.2));

    // EN falls in the first high phase, 309 to 419 ns
    #10 en = 1'b1;
    #370 en = 1'b0;

    // EN falls in the second low phase, 1409 to 1519 ns
    #620 en = 1'b1;
    #460 en = 1'b0;

    // Trim changes in the high phase from 3179 to 3289 ns and takes effect at 3289 ns
    #540 en = 1'b1;
    #1250 trim = 7'd30;
    #350 en = 1'b0;
    #400 $display("clk %b", clk);
    $finish;
  end

endmodule
