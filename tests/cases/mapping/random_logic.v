// -----------------------------------------------------------------------------
// random_logic.v  small combinational design for the mapping check
// -----------------------------------------------------------------------------
module random_logic (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    input  wire e,
    output wire x,
    output wire y,
    output wire z
);

    wire both;
    wire either;

    assign both   = a & b;
    assign either = c | d;

    assign x = both ^ c;
    assign y = ~(either & e);
    assign z = (both | ~d) & ~(e & c);

endmodule
