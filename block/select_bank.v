// ----------------------------------------------------------------------------
// select_bank.v    Select-line driver bank of every Lekvane row cell
// ----------------------------------------------------------------------------

module lekvane_select_bank (
    input  wire [3:0] addr,
    input  wire       en,
    output wire [9:0] line
);

    // Decoder, mapped to kit cells by synthesis
    wire [9:0] select;
    assign select = en ? (10'b0000000001 << addr) : 10'b0000000000;

    // Line drivers, one of each row cell
    lekvane__inv_1     u_inv_1     (.A(select[0]), .Y(line[0]));
    lekvane__inv_4     u_inv_4     (.A(select[1]), .Y(line[1]));
    lekvane__buf_2     u_buf_2     (.A(select[2]), .Y(line[2]));
    lekvane__clkbuf_8  u_clkbuf_8  (.A(select[3]), .Y(line[3]));
    lekvane__pninv_1   u_pninv_1   (.A(select[4]), .Y(line[4]));
    lekvane__pninv_2   u_pninv_2   (.A(select[5]), .Y(line[5]));
    lekvane__inv_2     u_inv_2     (.A(select[6]), .Y(line[6]));
    lekvane__inv_8     u_inv_8     (.A(select[7]), .Y(line[7]));
    lekvane__buf_4     u_buf_4     (.A(select[8]), .Y(line[8]));
    lekvane__clkbuf_16 u_clkbuf_16 (.A(select[9]), .Y(line[9]));

endmodule
