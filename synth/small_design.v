// Four-bit comparator and parity tree used to test mapping onto the characterised cells.
module small_design (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire       equal,
    output wire       greater,
    output wire       parity
);

    assign equal   = (a == b);
    assign greater = (a > b);
    assign parity  = ^{a, b};

endmodule
