// Logic of a library whose only inverting cell is an inverter
module inverters (
    input  wire [3:0] a,
    output wire [3:0] y
);
    assign y = ~a;
endmodule
