// voted_adder4 bench: every one of the 512 input vectors against a + b + cin
//
// Each vector is held for 100 ns, far past the adder's ripple through the cells' specify
// delays, then sum and cout are compared with the sum that Verilog's own addition gives, and
// the identifier id with 4'b0101. Every wrong vector is printed as a line
// "wrong a b cin got expected", got and expected as the bits {id, cout, sum}, and the last
// line is "vectors N wrong M". test_n is held at the plusarg +test_n=0 or 1 (1, the voted
// sums, when none is given); the first replicas' sums must give the same results. Ports:
// a[3:0], b[3:0], cin and test_n (active low) in; sum[3:0], cout and id[3:0] out, active high.
`timescale 1ns / 1ps
module voted_adder4_bench;
  reg  [3:0] a, b;
  reg        cin;
  reg        test_n;
  wire [3:0] sum;
  wire       cout;
  wire [3:0] id;
  integer vector, wrong;
  reg [4:0] total;
  reg [8:0] expected;

  voted_adder4 block (.a(a), .b(b), .cin(cin), .test_n(test_n), .sum(sum), .cout(cout), .id(id));

  initial begin
    wrong = 0;
    if (!$value$plusargs("test_n=%b", test_n))
      test_n = 1'b1;
    for (vector = 0; vector < 512; vector = vector + 1) begin
      {a, b, cin} = vector[8:0];
      #100;
      total = a + b + cin;
      expected = {4'b0101, total};
      if ({id, cout, sum} !== expected) begin
        wrong = wrong + 1;
        $display("wrong %0d %0d %0d %b %b", a, b, cin, {id, cout, sum}, expected);
      end
    end
    $display("vectors %0d wrong %0d", vector, wrong);
    $finish;
  end
endmodule
