// yosys's inverter and buffer gates onto the written inverter and buffer, where abc has no two-input cell to map with
module \$$_NOT_ (input A, output Y);
    ${inverter} _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module \$$_BUF_ (input A, output Y);
    ${buffer} _TECHMAP_REPLACE_ (.A(A), .X(Y));
endmodule
