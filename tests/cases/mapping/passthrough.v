// A design with no logic, which maps to no cell
module passthrough (
    input  wire a,
    output wire y
);
    assign y = a;
endmodule
