// rx_byte_counter: a saturating 32-bit counter kept as four bytes with registered carries,
// so that no carry chain is longer than a byte in one cycle; its value is the bytes plus the
// pending carries (carries[k] weighs 256^k), or all ones once saturated.
module rx_byte_counter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,       // zero the counter
  input  logic        add,         // add amount this cycle
  input  logic [4:0]  amount,
  output logic [31:0] bytes,
  output logic [3:1]  carries,     // pending carries into bytes 1..3
  output logic        saturated    // passed 2^32 - 1
);
  logic [8:0] low_sum;
  assign low_sum = {1'b0, bytes[7:0]} + {4'h0, amount};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bytes     <= '0;
      carries   <= '0;
      saturated <= 1'b0;
    end else if (clear) begin
      bytes     <= '0;
      carries   <= '0;
      saturated <= 1'b0;
    end else begin
      // bytes 1..3 take the carry of the byte below one cycle late
      bytes[15:8]  <= bytes[15:8]  + {7'h00, carries[1]};
      carries[2]   <= carries[1] & (&bytes[15:8]);
      bytes[23:16] <= bytes[23:16] + {7'h00, carries[2]};
      carries[3]   <= carries[2] & (&bytes[23:16]);
      bytes[31:24] <= bytes[31:24] + {7'h00, carries[3]};
      if (carries[3] & (&bytes[31:24])) saturated <= 1'b1;
      // byte 0 takes the amount
      if (add) begin
        bytes[7:0] <= low_sum[7:0];
        carries[1] <= low_sum[8];
      end else begin
        carries[1] <= 1'b0;
      end
    end
endmodule
