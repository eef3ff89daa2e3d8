`timescale 1ps / 1ps

module div8_reset;

  localparam int HALF_PERIOD = 1250;
  localparam int SAMPLE_STEP = 125;
  localparam int SETTLE_CYCLES = 2;
  localparam int HOLD_CYCLES = 6;
  localparam int CYCLES = 4000;
  localparam int SHOWN = 10;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic sampling = 1'b0;
  wire fb;
  int samples = 0;
  int unknown = 0;

  div8 dut (.clk(clk), .rst_n(rst_n), .fb(fb));

  always #HALF_PERIOD clk = ~clk;

  task automatic sample();
    samples++;
    if (fb !== 1'b0 && fb !== 1'b1) begin
      unknown++;
      if (unknown <= SHOWN)
        $display("unknown: fb is %b at %0d ps", fb, $time);
    end
  endtask

  // every clock edge and a grid between edges
  always @(clk)
    if (sampling)
      sample();

  initial begin
    #(SAMPLE_STEP / 2);
    forever begin
      if (sampling)
        sample();
      #SAMPLE_STEP;
    end
  end

  // The flops power up unknown and the clock runs before reset is asserted.
  // Sampling starts two clocks into reset, once the unit delay of the cell
  // models has passed.
  initial begin
    repeat (3) @(posedge clk);
    $display("initial_fb %b", fb);
    #400 rst_n = 1'b0;
    repeat (SETTLE_CYCLES) @(posedge clk);
    sampling = 1'b1;
    repeat (HOLD_CYCLES) @(posedge clk);
    #700 rst_n = 1'b1;
    repeat (CYCLES) @(posedge clk);
    $display("samples %0d", samples);
    $display("unknown_outputs %0d", unknown);
    $finish(0);
  end

endmodule
