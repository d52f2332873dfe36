// -----------------------------------------------------------------------------
// adder4.v  4-bit ripple adder between input and output flops
// -----------------------------------------------------------------------------
// Every bit is a port and a register of its own, so that instance and net names
// carry no bus index into the SPEF, the deck and the VCD. The clock and every input
// port reach the design through two library inverters, because OpenSTA counts no
// switching on a net that a port drives and an ideal source returns most of its
// energy on the falling edge.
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
    wire clk_n, clk_d;
    wire a0_n, a1_n, a2_n, a3_n, a0_d, a1_d, a2_d, a3_d;
    wire b0_n, b1_n, b2_n, b3_n, b0_d, b1_d, b2_d, b3_d;
    wire cin_n, cin_d;
    wire c1, c2, c3, c4;
    wire s0, s1, s2, s3;

    // input drivers
    sky130_fd_sc_hd__inv_1 clk_drive0 (.A(clk),   .Y(clk_n));
    sky130_fd_sc_hd__inv_4 clk_drive1 (.A(clk_n), .Y(clk_d));
    sky130_fd_sc_hd__inv_1 a0_drive0  (.A(a0),    .Y(a0_n));
    sky130_fd_sc_hd__inv_1 a0_drive1  (.A(a0_n),  .Y(a0_d));
    sky130_fd_sc_hd__inv_1 a1_drive0  (.A(a1),    .Y(a1_n));
    sky130_fd_sc_hd__inv_1 a1_drive1  (.A(a1_n),  .Y(a1_d));
    sky130_fd_sc_hd__inv_1 a2_drive0  (.A(a2),    .Y(a2_n));
    sky130_fd_sc_hd__inv_1 a2_drive1  (.A(a2_n),  .Y(a2_d));
    sky130_fd_sc_hd__inv_1 a3_drive0  (.A(a3),    .Y(a3_n));
    sky130_fd_sc_hd__inv_1 a3_drive1  (.A(a3_n),  .Y(a3_d));
    sky130_fd_sc_hd__inv_1 b0_drive0  (.A(b0),    .Y(b0_n));
    sky130_fd_sc_hd__inv_1 b0_drive1  (.A(b0_n),  .Y(b0_d));
    sky130_fd_sc_hd__inv_1 b1_drive0  (.A(b1),    .Y(b1_n));
    sky130_fd_sc_hd__inv_1 b1_drive1  (.A(b1_n),  .Y(b1_d));
    sky130_fd_sc_hd__inv_1 b2_drive0  (.A(b2),    .Y(b2_n));
    sky130_fd_sc_hd__inv_1 b2_drive1  (.A(b2_n),  .Y(b2_d));
    sky130_fd_sc_hd__inv_1 b3_drive0  (.A(b3),    .Y(b3_n));
    sky130_fd_sc_hd__inv_1 b3_drive1  (.A(b3_n),  .Y(b3_d));
    sky130_fd_sc_hd__inv_1 cin_drive0 (.A(cin),   .Y(cin_n));
    sky130_fd_sc_hd__inv_1 cin_drive1 (.A(cin_n), .Y(cin_d));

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
    always @(posedge clk_d) begin
        {a0_q, a1_q, a2_q, a3_q} <= {a0_d, a1_d, a2_d, a3_d};
        {b0_q, b1_q, b2_q, b3_q} <= {b0_d, b1_d, b2_d, b3_d};
        cin_q                    <= cin_d;
        {sum0, sum1, sum2, sum3} <= {s0, s1, s2, s3};
        cout                     <= c4;
    end
endmodule
