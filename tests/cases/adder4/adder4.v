// -----------------------------------------------------------------------------
// adder4.v  4-bit ripple adder between input and output flops
// -----------------------------------------------------------------------------
// Every bit is a port and a register of its own, so that instance and net names
// carry no bus index into the SPEF, the deck and the VCD.
module adder4 (
    input  wire clk,
    input  wire a0, a1, a2, a3,
    input  wire b0, b1, b2, b3,
    input  wire cin,
    output reg  sum0, sum1, sum2, sum3,
    output reg  cout
);
    reg  a0_q, a1_q, a2_q, a3_q;
    reg  b0_q, b1_q, b2_q, b3_q;
    reg  cin_q;
    wire c1, c2, c3, c4;
    wire s0, s1, s2, s3;

    // carry chain
    assign s0 = a0_q ^ b0_q ^ cin_q;
    assign c1 = (a0_q & b0_q) | (cin_q & (a0_q ^ b0_q));
    assign s1 = a1_q ^ b1_q ^ c1;
    assign c2 = (a1_q & b1_q) | (c1 & (a1_q ^ b1_q));
    assign s2 = a2_q ^ b2_q ^ c2;
    assign c3 = (a2_q & b2_q) | (c2 & (a2_q ^ b2_q));
    assign s3 = a3_q ^ b3_q ^ c3;
    assign c4 = (a3_q & b3_q) | (c3 & (a3_q ^ b3_q));

    // registers
    always @(posedge clk) begin
        {a0_q, a1_q, a2_q, a3_q} <= {a0, a1, a2, a3};
        {b0_q, b1_q, b2_q, b3_q} <= {b0, b1, b2, b3};
        cin_q                    <= cin;
        {sum0, sum1, sum2, sum3} <= {s0, s1, s2, s3};
        cout                     <= c4;
    end
endmodule
