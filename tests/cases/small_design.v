// A small combinational design for the Yosys mapping gate: a 4-bit magnitude
// comparator (a == b, a < b) and a 4:1 mux, enough logic that ABC needs
// inverters, NAND2 and buffers of the written library.
module small_design (
    input  [3:0] a,
    input  [3:0] b,
    input  [1:0] sel,
    output       eq,
    output       lt,
    output       y
);
    assign eq = (a == b);
    assign lt = (a < b);
    assign y  = a[sel];
endmodule
