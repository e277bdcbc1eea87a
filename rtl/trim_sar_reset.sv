// Reset test for trim_sar: every input and register starts unknown, then rst_n is asserted and released.
`timescale 1ns / 1ps

module trim_sar_reset;

    logic       clk, rst_n, start, zc, offset;
    logic [3:0] settle;
    logic [4:0] trim;
    logic       done, trim_fail;
    logic [6:0] unknown;

    trim_sar dut (.*);

    // outputs unknown or floating at this moment
    function automatic logic [6:0] unknown_now();
        logic [6:0] outputs;
        outputs = {trim, done, trim_fail};
        for (int index = 0; index < 7; index++)
            unknown_now[index] = (outputs[index] === 1'bx) || (outputs[index] === 1'bz);
    endfunction

    initial begin
        unknown = '0;

        // rst_n asserted while the clock and every other input are still unknown
        #100 rst_n = 1'b0;
        #100 unknown |= unknown_now();

        // clock runs and start stays low; zc, settle and offset are left unknown
        start = 1'b0;
        #300 rst_n = 1'b1;
        repeat (8) begin
            #500 clk = 1'b1;
            #500 clk = 1'b0;
            unknown |= unknown_now();
        end

        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
