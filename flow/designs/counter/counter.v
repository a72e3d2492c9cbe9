// counter: an 8-bit loadable up-counter with a small datapath, synthesised by
// Yosys onto Ocsel cells.  Every clock:
//   cnt <= rst ? 0 : ld ? din : cnt + en
//   acc <= rst ? 0 : acc + cnt[3:0]             (a 4-bit accumulator)
// tc flags cnt == 255, par is the parity of acc.  u_smp (ocsel_sampler,
// generated from the library) holds one instance of every cell; its outputs
// come out OR-ed on smp.
module counter (clk, rst, en, ld, din, cnt, acc, tc, par, smp);
  input clk, rst, en, ld;
  input [7:0] din;
  output reg [7:0] cnt;
  output reg [3:0] acc;
  output tc, par, smp;

  always @(posedge clk) begin
    if (rst) begin
      cnt <= 8'd0;
      acc <= 4'd0;
    end else begin
      cnt <= ld ? din : cnt + {7'd0, en};
      acc <= acc + cnt[3:0];
    end
  end

  assign tc = &cnt;
  assign par = ^acc;

  ocsel_sampler u_smp (.clk(clk), .x(cnt ^ {acc, acc}), .y(smp));
endmodule
