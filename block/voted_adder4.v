// voted_adder4: four-bit fault-tolerant ripple-carry adder of the thickcell library
//
// The structure of "A fault-tolerant ripple-carry adder with controllable-polarity
// transistors", Section 4 and Figure 7: each bit has three full-adder replicas, each an
// XOR3 and a MAJ3, whose inputs are permuted as the paper's Table V names best (BCA, ACB,
// CBA). The three sums are voted by MAJ3_1 and the three carries by a minority gate, so
// the carry into the next bit is inverted. Odd bits therefore take inverted operands, and
// by the full adder's self-duality their replicas' XNOR3 gives the true sum and their
// minority the true carry.
//
// Until MIN3_1 and XNOR3_1 are in the library, a minority is MAJ3_1 followed by INV_1 and
// an XNOR3 is XOR3_1 followed by INV_1. INV_4 makes each of the odd bits' inverted operands,
// which feed six inputs (three XOR3 and three MAJ3), and BUF_2 drives every output port; an
// inverter there would flip it. Every instance carries (* keep *), because synthesis would
// otherwise merge the replicas.
//
// The block identifier is a constant on output ports, as a chip ties off its revision bits:
// synthesis maps each of its bits to a TIEHI or TIELO of its own.
//
// Ports, all active high:
//   a[3:0], b[3:0]  operands, true polarity
//   cin             carry in, true polarity
//   sum[3:0]        a + b + cin, bits 3 to 0, true polarity, each driven by BUF_2
//   cout            carry out of bit 3, true polarity, driven by BUF_2
//   id[3:0]         block identifier 4'b0101, each bit driven by TIEHI or TIELO
module voted_adder4 (
  input  [3:0] a,
  input  [3:0] b,
  input        cin,
  output [3:0] sum,
  output       cout,
  output [3:0] id
);
  localparam [3:0] IDENTIFIER = 4'b0101;
  assign id = IDENTIFIER;

  // carry[i] is the carry into bit i: true into even bits, inverted into odd bits
  wire [4:0] carry;
  assign carry[0] = cin;

  wire [3:0] voted_sum;   // each bit's voted sum, before its output buffer
  voted_bit #(.ODD(0)) bit0 (.a(a[0]), .b(b[0]), .carry_in(carry[0]), .sum(voted_sum[0]), .carry_out(carry[1]));
  voted_bit #(.ODD(1)) bit1 (.a(a[1]), .b(b[1]), .carry_in(carry[1]), .sum(voted_sum[1]), .carry_out(carry[2]));
  voted_bit #(.ODD(0)) bit2 (.a(a[2]), .b(b[2]), .carry_in(carry[2]), .sum(voted_sum[2]), .carry_out(carry[3]));
  voted_bit #(.ODD(1)) bit3 (.a(a[3]), .b(b[3]), .carry_in(carry[3]), .sum(voted_sum[3]), .carry_out(carry[4]));

  // drive the outputs; bit 3 is odd, so its minority gives the true carry out
  (* keep *) BUF_2 drive_sum0 (.A(voted_sum[0]), .X(sum[0]));
  (* keep *) BUF_2 drive_sum1 (.A(voted_sum[1]), .X(sum[1]));
  (* keep *) BUF_2 drive_sum2 (.A(voted_sum[2]), .X(sum[2]));
  (* keep *) BUF_2 drive_sum3 (.A(voted_sum[3]), .X(sum[3]));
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
  output carry_out
);
  wire x, y;              // operands as the replicas see them
  wire [2:0] parity;      // each replica's XOR3 output
  wire [2:0] replica_sum; // each replica's true sum
  wire [2:0] majority;    // each replica's MAJ3 output
  wire carry_vote;        // MAJ3_1 of the three carries, before the minority's inverter

  // invert the operands of an odd bit, each for six inputs
  if (ODD) begin : invert
    (* keep *) INV_4 invert_a (.A(a), .Y(x));
    (* keep *) INV_4 invert_b (.A(b), .Y(y));
  end else begin : pass
    assign x = a;
    assign y = b;
  end

  // three replicas with permuted inputs: BCA, ACB, CBA
  (* keep *) XOR3_1 sum_1 (.A(y), .B(carry_in), .C(x), .X(parity[0]));
  (* keep *) MAJ3_1 carry_1 (.A(y), .B(carry_in), .C(x), .X(majority[0]));
  (* keep *) XOR3_1 sum_2 (.A(x), .B(carry_in), .C(y), .X(parity[1]));
  (* keep *) MAJ3_1 carry_2 (.A(x), .B(carry_in), .C(y), .X(majority[1]));
  (* keep *) XOR3_1 sum_3 (.A(carry_in), .B(y), .C(x), .X(parity[2]));
  (* keep *) MAJ3_1 carry_3 (.A(carry_in), .B(y), .C(x), .X(majority[2]));

  // an odd bit's XNOR3: each replica's XOR3 inverted
  if (ODD) begin : xnor3
    (* keep *) INV_1 invert_1 (.A(parity[0]), .Y(replica_sum[0]));
    (* keep *) INV_1 invert_2 (.A(parity[1]), .Y(replica_sum[1]));
    (* keep *) INV_1 invert_3 (.A(parity[2]), .Y(replica_sum[2]));
  end else begin : xor3
    assign replica_sum = parity;
  end

  // vote the sums by majority and the carries by minority
  (* keep *) MAJ3_1 sum_vote (.A(replica_sum[0]), .B(replica_sum[1]), .C(replica_sum[2]), .X(sum));
  (* keep *) MAJ3_1 carry_majority (.A(majority[0]), .B(majority[1]), .C(majority[2]), .X(carry_vote));
  (* keep *) INV_1 carry_minority (.A(carry_vote), .Y(carry_out));
endmodule
