// Logic of the hd cells, mapped with libraries that hold a two-input AND or OR gate
module gates (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    output wire equal,
    output wire select_n,
    output wire none,
    output wire pairs_n
);
    assign equal    = ~(a ^ b);
    assign select_n = ~(c ? b : a);
    assign none     = ~(a | b | c);
    assign pairs_n  = ~((~a & ~b) | (c & d));
endmodule
