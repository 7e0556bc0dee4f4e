module core (
    input  [7:0] data,
    input  [2:0] select,
    output       parity,
    output [7:0] decode
);
    assign parity = ^data;
    assign decode = 8'b1 << select;
endmodule
