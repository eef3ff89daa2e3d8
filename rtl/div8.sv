module div8 (
  input  logic clk,
  input  logic rst_n,
  output logic fb
);

  logic [3:0] stage;

  // johnson count with self-correction
  // The extra term acts only while stage 3 is clear, where no state of the
  // count has stage 2 set and stage 1 clear. It clears stage 0 there, which
  // pulls each of the eight other states into the count within five clocks.
  // The term puts an inverter and an and-or-invert gate before stage 0, the
  // longest path of the counter, because no single gate corrects every state
  // with reset flip-flops alone.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      stage <= '0;
    else
      stage <= {stage[2:0], ~(stage[3] | (stage[2] & ~stage[1]))};

  assign fb = stage[3];

endmodule
