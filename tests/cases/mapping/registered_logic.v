// -----------------------------------------------------------------------------
// registered_logic.v  small registered design for the mapping check
// -----------------------------------------------------------------------------
module registered_logic (
    input  wire clk,
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    output wire x,
    output wire y
);

    reg both;
    reg either;
    reg delayed;
    reg parity;

    // registers, no reset
    always @(posedge clk) begin
        both    <= a & b;
        either  <= ~(c | d);
        delayed <= both ^ either;
        parity  <= parity ^ (a & ~d);
    end

    // logic after the registers
    assign x = delayed | (both & ~c);
    assign y = ~(parity & either) ^ b;

endmodule
