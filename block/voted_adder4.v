// voted_adder4: four-bit fault-tolerant ripple-carry adder of the thickcell library
//
// The structure of "A fault-tolerant ripple-carry adder with controllable-polarity
// transistors", Section 4 and Figure 7: each bit has three full-adder replicas, each an
// XOR3 and a MAJ3, whose inputs are permuted as the paper's Table V names best (BCA, ACB,
// CBA). The three sums are voted by MAJ3_1 and the three carries by MIN3_1, so the carry into
// the next bit is inverted. Odd bits therefore take inverted operands, made by INV_4 (each
// feeds six inputs), and by the full adder's self-duality their replicas' XNOR3_1 gives the
// true sum and their minority the true carry.
//
// For test, MUX2_1 selects between each bit's voted sum and its first replica's sum. BUF_2
// drives every output port; an inverter there would flip it. The block identifier is a
// constant on output ports, as a chip ties off its revision bits: synthesis maps each of its
// bits to a TIEHI or TIELO of its own. Every instance carries (* keep *), because synthesis
// would otherwise merge the replicas.
//
// Ports:
//   a[3:0], b[3:0]  operands, active high
//   cin             carry in, active high
//   test_n          test select, active low: 0 gives each bit's first replica's sum, 1 the
//                   voted sum; INV_1 makes the active-high select for the four MUX2_1
//   sum[3:0]        a + b + cin, bits 3 to 0, active high, each driven by BUF_2
//   cout            carry out of bit 3, active high, driven by BUF_2
//   id[3:0]         block identifier 4'b0101, each bit driven by TIEHI or TIELO
module voted_adder4 (
  input  [3:0] a,
  input  [3:0] b,
  input        cin,
  input        test_n,
  output [3:0] sum,
  output       cout,
  output [3:0] id
);
  localparam [3:0] IDENTIFIER = 4'b0101;
  assign id = IDENTIFIER;

  // carry[i] is the carry into bit i: true into even bits, inverted into odd bits
  wire [4:0] carry;
  assign carry[0] = cin;

  wire [3:0] voted_sum;   // each bit's voted sum
  wire [3:0] first_sum;   // each bit's first replica's sum
  voted_bit #(.ODD(0)) bit0 (.a(a[0]), .b(b[0]), .carry_in(carry[0]), .sum(voted_sum[0]),
                             .first_sum(first_sum[0]), .carry_out(carry[1]));
  voted_bit #(.ODD(1)) bit1 (.a(a[1]), .b(b[1]), .carry_in(carry[1]), .sum(voted_sum[1]),
                             .first_sum(first_sum[1]), .carry_out(carry[2]));
  voted_bit #(.ODD(0)) bit2 (.a(a[2]), .b(b[2]), .carry_in(carry[2]), .sum(voted_sum[2]),
                             .first_sum(first_sum[2]), .carry_out(carry[3]));
  voted_bit #(.ODD(1)) bit3 (.a(a[3]), .b(b[3]), .carry_in(carry[3]), .sum(voted_sum[3]),
                             .first_sum(first_sum[3]), .carry_out(carry[4]));

  // select the voted sums, or the first replicas' sums for test
  wire test;
  wire [3:0] selected;
  (* keep *) INV_1 test_select (.A(test_n), .Y(test));
  (* keep *) MUX2_1 select0 (.A0(voted_sum[0]), .A1(first_sum[0]), .S(test), .X(selected[0]));
  (* keep *) MUX2_1 select1 (.A0(voted_sum[1]), .A1(first_sum[1]), .S(test), .X(selected[1]));
  (* keep *) MUX2_1 select2 (.A0(voted_sum[2]), .A1(first_sum[2]), .S(test), .X(selected[2]));
  (* keep *) MUX2_1 select3 (.A0(voted_sum[3]), .A1(first_sum[3]), .S(test), .X(selected[3]));

  // drive the outputs; bit 3 is odd, so its minority gives the true carry out
  (* keep *) BUF_2 drive_sum0 (.A(selected[0]), .X(sum[0]));
  (* keep *) BUF_2 drive_sum1 (.A(selected[1]), .X(sum[1]));
  (* keep *) BUF_2 drive_sum2 (.A(selected[2]), .X(sum[2]));
  (* keep *) BUF_2 drive_sum3 (.A(selected[3]), .X(sum[3]));
  (* keep *) BUF_2 drive_cout (.A(carry[4]), .X(cout));
endmodule

// One voted bit. An even bit takes true operands and a true carry; it gives its true sum
// and an inverted carry. An odd bit takes true operands, inverts them, and takes an
// inverted carry; it gives its true sum and a true carry.
module voted_bit #(parameter ODD = 0) (
  input  a,
  input  b,
  input  carry_in,
  output sum,
  output first_sum,
  output carry_out
);
  wire x, y;              // operands as the replicas see them
  wire [2:0] replica_sum; // each replica's true sum
  wire [2:0] majority;    // each replica's MAJ3 output

  // invert the operands of an odd bit, each for six inputs
  if (ODD) begin : invert
    (* keep *) INV_4 invert_a (.A(a), .Y(x));
    (* keep *) INV_4 invert_b (.A(b), .Y(y));
  end else begin : pass
    assign x = a;
    assign y = b;
  end

  // three replicas with permuted inputs, BCA, ACB and CBA; an odd bit's sums are XNOR3
  if (ODD) begin : sums
    (* keep *) XNOR3_1 sum_1 (.A(y), .B(carry_in), .C(x), .X(replica_sum[0]));
    (* keep *) XNOR3_1 sum_2 (.A(x), .B(carry_in), .C(y), .X(replica_sum[1]));
    (* keep *) XNOR3_1 sum_3 (.A(carry_in), .B(y), .C(x), .X(replica_sum[2]));
  end else begin : sums
    (* keep *) XOR3_1 sum_1 (.A(y), .B(carry_in), .C(x), .X(replica_sum[0]));
    (* keep *) XOR3_1 sum_2 (.A(x), .B(carry_in), .C(y), .X(replica_sum[1]));
    (* keep *) XOR3_1 sum_3 (.A(carry_in), .B(y), .C(x), .X(replica_sum[2]));
  end
  (* keep *) MAJ3_1 carry_1 (.A(y), .B(carry_in), .C(x), .X(majority[0]));
  (* keep *) MAJ3_1 carry_2 (.A(x), .B(carry_in), .C(y), .X(majority[1]));
  (* keep *) MAJ3_1 carry_3 (.A(carry_in), .B(y), .C(x), .X(majority[2]));

  // vote the sums by majority and the carries by minority
  (* keep *) MAJ3_1 sum_vote (.A(replica_sum[0]), .B(replica_sum[1]), .C(replica_sum[2]), .X(sum));
  (* keep *) MIN3_1 carry_vote (.A(majority[0]), .B(majority[1]), .C(majority[2]), .Y(carry_out));
  assign first_sum = replica_sum[0];
endmodule
