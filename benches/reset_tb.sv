// reset_tb: the search from power-up in a four-state simulator (Icarus), for benches/reset.py.
// Three instances see three power-up orders; every input of each is defined from time 0, and every flop
// starts unknown, as at power-up. The inputs get their first values by nonblocking assignment at time 0,
// once every process waits on its events: a pin held low from power-up then reaches an asynchronous clear
// as the edge from unknown to 0 that it is, and not in a race with the start of the flops' processes. Each output bit (code[4:0], tflag, eq, boost) is sampled after reset and after
// vneg_ok falls, with the clock stopped and at every clock; an X or Z prints
//   unknown ORDER PHASE OUTPUT at TIME
// and the end prints "samples N" and "unknown N" (the count of unknown output bits over all samples).
`timescale 1ns/1ps
module reset_tb;
    localparam real TCLK = 30517.578;        // 32.768 kHz

    // order 0: reset and a bad rail at power-up; order 1: reset, the rail good already;
    // order 2: reset released early, the rail late (vneg_ok alone clears the loop)
    logic       clk, hold, tmode, flag;
    logic [2:0] rst_n, vneg_ok;              // bit k: order k
    logic [4:0] tcode;
    logic [14:0] code_all;                   // order k: bits 5k .. 5k+4
    logic [2:0] tflag, eq, boost;
    int         samples = 0, unknown = 0;
    logic       after_reset = 0;             // sampling starts once each order's reset or bad rail is in
    string      phase = "power-up";

    for (genvar k = 0; k < 3; k++) begin : order
        search #(.WAIT(16)) dut (
            .clk(clk), .rst_n(rst_n[k]), .hold(hold), .tmode(tmode), .vneg_ok(vneg_ok[k]),
            .tcode(tcode), .flag(flag), .code(code_all[5*k +: 5]), .tflag(tflag[k]), .eq(eq[k]),
            .boost(boost[k]));
    end

    // 1 for X or Z. A plain four-state compare: Icarus 13's $isunknown misreads a bit selected by a variable.
    function automatic bit unknown_bit(input logic v);
        return !(v === 1'b0 || v === 1'b1);
    endfunction

    task automatic sample();
        string name;
        for (int k = 0; k < 3; k++) begin
            for (int b = 0; b < 8; b++) begin
                logic v;
                v    = b < 5 ? code_all[5 * k + b] : (b == 5 ? tflag[k] : (b == 6 ? eq[k] : boost[k]));
                if (b < 5)
                    name = $sformatf("code[%0d]", b);
                else
                    name = b == 5 ? "tflag" : (b == 6 ? "eq" : "boost");
                samples++;
                if (unknown_bit(v)) begin
                    unknown++;
                    $display("unknown order%0d %s %s at %0t", k, phase, name, $time);
                end
            end
        end
    endtask

    // n clock periods, each output sampled just before each rising edge and just after it
    task automatic clocks(input int n);
        repeat (n) begin
            #(TCLK / 2 - 10) sample();
            #10 clk = 1;
            #10 sample();
            #(TCLK / 2 - 10) clk = 0;
        end
    endtask

    initial begin
        clk     <= 1'b0;
        rst_n   <= 3'b100;
        vneg_ok <= 3'b010;
        hold    <= 1'b0;
        tmode   <= 1'b0;
        flag    <= 1'b0;
        tcode   <= 5'd0;
        // power-up: no clock yet; reset (orders 0 and 1) or the bad rail (orders 0 and 2) is in from time 0
        #100 phase = "reset, no clock";
        sample();
        clocks(4);
        // the rail becomes good for order 0; order 2 keeps its bad rail a while
        vneg_ok = 3'b011;
        #100 phase = "reset, rail good";
        sample();
        clocks(4);
        // reset released; the loop walks up on flag 0 for two waits and more
        rst_n = 3'b111;
        phase = "running";
        clocks(40);
        vneg_ok = 3'b111;                    // order 2's rail good at last
        clocks(40);
        hold = 1;
        clocks(4);
        hold = 0;
        flag = 1;
        clocks(20);
        // tester mode, then out of it again
        tmode = 1;
        tcode = 5'd21;
        phase = "tester";
        clocks(4);
        tmode = 0;
        phase = "running";
        clocks(4);
        // vneg_ok falls with the clock running
        vneg_ok = 3'b000;
        #10 phase = "vneg_ok low";
        sample();
        clocks(4);
        // and back; then it falls with the clock stopped
        vneg_ok = 3'b111;
        phase = "running";
        flag = 0;
        clocks(40);
        vneg_ok = 3'b000;
        #10 phase = "vneg_ok low, no clock";
        sample();
        #100000 sample();
        // asynchronous reset with the clock stopped, the rail bad
        rst_n = 3'b000;
        #10 phase = "reset again, no clock";
        sample();
        $display("samples %0d", samples);
        $display("unknown %0d", unknown);
        $display("done");
        $finish;
    end
endmodule
