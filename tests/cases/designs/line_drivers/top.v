// Each written cell is defined as HAS_<cell> by usher-wave sta, and HAS_TWO_INPUT_CELL when the library
// holds a two-input cell for abc. RECEIVER is the written inverter that loads each long net.
module top (
    input  [7:0] data,
    input  [2:0] select,
    input        in_buf8,
    input        in_clkbuf4,
    input        in_clkinv8,
    input  [1:0] bus_data,
    input  [1:0] bus_enable,
    output       parity,
    output [7:0] decode,
    output [3:0] received,
    output       bus_0,
    output       bus_1
);
`ifdef HAS_TWO_INPUT_CELL
    core u_core (.data(data), .select(select), .parity(parity), .decode(decode));
`else
    // inverters and buffers alone cannot map the parity tree and the decode
    assign parity = ~data[0];
    assign decode = data;
`endif

    wire line_buf8, line_clkbuf4, line_clkinv8;

`ifdef HAS_sky130_fd_sc_hd__buf_8
    (* keep *) sky130_fd_sc_hd__buf_8 u_drive_buf8 (.A(in_buf8), .X(line_buf8));
`else
    assign line_buf8 = in_buf8;
`endif
`ifdef HAS_sky130_fd_sc_hd__clkbuf_4
    (* keep *) sky130_fd_sc_hd__clkbuf_4 u_drive_clkbuf4 (.A(in_clkbuf4), .X(line_clkbuf4));
`else
    assign line_clkbuf4 = in_clkbuf4;
`endif
`ifdef HAS_sky130_fd_sc_hd__clkinv_8
    (* keep *) sky130_fd_sc_hd__clkinv_8 u_drive_clkinv8 (.A(in_clkinv8), .Y(line_clkinv8));
`else
    assign line_clkinv8 = in_clkinv8;
`endif

    (* keep *) `RECEIVER u_receive_buf8 (.A(line_buf8), .Y(received[0]));
    (* keep *) `RECEIVER u_receive_clkbuf4 (.A(line_clkbuf4), .Y(received[1]));
    (* keep *) `RECEIVER u_receive_clkinv8 (.A(line_clkinv8), .Y(received[2]));

`ifdef HAS_sky130_fd_sc_hd__ebufn_2
    // one three-state driver a net: Yosys's check warns of two drivers on one net
    assign bus_0 = bus_enable[0] ? bus_data[0] : 1'bz;
    assign bus_1 = bus_enable[1] ? bus_data[1] : 1'bz;
    (* keep *) `RECEIVER u_receive_bus0 (.A(bus_0), .Y(received[3]));
`else
    assign bus_0 = bus_data[0];
    assign bus_1 = bus_data[1];
    assign received[3] = ~bus_data[0];
`endif
endmodule
