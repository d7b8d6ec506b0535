// Asynchronous reset assertion with release synchronised to the clock.
module reset_sync (
  input  logic clk,
  input  logic reset_n_async,
  output logic reset_n
);

  logic [1:0] stages;

  always_ff @(posedge clk or negedge reset_n_async) begin
    if (!reset_n_async) stages <= '0;
    else stages <= {stages[0], 1'b1};
  end

  assign reset_n = stages[1];

endmodule
