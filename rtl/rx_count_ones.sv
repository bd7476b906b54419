// rx_count_ones: the number of ones in a bit vector (combinational).
module rx_count_ones #(
  parameter int WIDTH = 16
) (
  input  logic [WIDTH-1:0]         bits,
  output logic [$clog2(WIDTH+1)-1:0] ones
);
  always_comb begin
    ones = '0;
    for (int k = 0; k < WIDTH; k++) ones = ones + {{($clog2(WIDTH+1)-1){1'b0}}, bits[k]};
  end
endmodule
