// search_cosim: search with one input vector and one output vector for d_cosim.
// vlnggen (the Verilator build for ngspice) reorders separate ports, so the SPICE instance
// sees the vectors bit by bit, MSB first:
//   in  = {clk, rst_n, hold, tmode, vneg_ok, tcode[4:0], flag}  (d_cosim inputs 0..10)
//   out = {boost, eq, tflag, code[4:0]}                          (d_cosim outputs 0..7)
module search_cosim (
    input  logic [10:0] in,
    output logic [7:0]  out
);
    search #(.WAIT(16)) u_search (
        .clk    (in[10]),
        .rst_n  (in[9]),
        .hold   (in[8]),
        .tmode  (in[7]),
        .vneg_ok(in[6]),
        .tcode  (in[5:1]),
        .flag   (in[0]),
        .code   (out[4:0]),
        .tflag  (out[5]),
        .eq     (out[6]),
        .boost  (out[7])
    );
endmodule
