// Reset test of the logic

`timescale 1ns / 1ps

module reset_test;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;
    logic [7:0] ph_s;
    logic [3:0] vc;
    logic [7:0] reg_rdata;
    logic [2:0] band;
    logic [3:0] trim;
    logic       preset;
    logic       pfd_en;
    logic       fallback;
    logic       lock;
    logic       lol;

    logic       clock_on = 1'b0;
    logic [7:0] unknown = 8'b0;
    int         unknown_outputs;
    int         seed = 7;

    murline_logic dut (.*);

    always #8 if (clock_on) clk = !clk;

    // Flag every output port that holds an x or a z. reg_rdata is checked at every address.
    task automatic check(input string phase);
        logic [7:0] previous;
        previous = unknown;
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #0.1;
            if ($isunknown(reg_rdata)) unknown[0] = 1'b1;
        end
        if ($isunknown(band))     unknown[1] = 1'b1;
        if ($isunknown(trim))     unknown[2] = 1'b1;
        if ($isunknown(preset))   unknown[3] = 1'b1;
        if ($isunknown(pfd_en))   unknown[4] = 1'b1;
        if ($isunknown(fallback)) unknown[5] = 1'b1;
        if ($isunknown(lock))     unknown[6] = 1'b1;
        if ($isunknown(lol))      unknown[7] = 1'b1;
        if (unknown != previous)
            $display("reset_test: %s: unknown outputs %b (lol lock fallback pfd_en preset trim band reg_rdata)", phase, unknown);
    endtask

    initial begin
        // assert reset with the clock stopped and every input unknown
        $display("reset_test: reset with the clock stopped, inputs unknown");
        rst_n     = 1'bx;
        reg_wdata = 8'bx;
        reg_we    = 1'bx;
        ph_s      = 8'bx;
        vc        = 4'bx;
        reg_addr  = 4'd0;
        #5 rst_n = 1'b0;
        #20 check("clock stopped");

        // run the clock in reset with unknown inputs
        $display("reset_test: reset with the clock running, inputs unknown");
        clock_on = 1'b1;
        repeat (8) @(posedge clk);
        #1 check("clock running");

        // vary the inputs in reset, then release
        $display("reset_test: release with varied inputs");
        for (int step = 0; step < 16; step++) begin
            @(negedge clk);
            vc        = 4'($urandom(seed));
            ph_s      = 8'($urandom(seed));
            reg_wdata = 8'($urandom(seed));
            reg_we    = 1'b0;
        end
        check("inputs varied in reset");
        @(negedge clk) rst_n = 1'b1;
        for (int step = 0; step < 300; step++) begin
            @(negedge clk);
            vc   = 4'($urandom(seed));
            ph_s = 8'($urandom(seed));
            check("after release");
        end

        // assert reset again without a clock edge
        $display("reset_test: second reset between clock edges");
        @(posedge clk) #3 rst_n = 1'b0;
        #1 check("second reset");

        unknown_outputs = $countones(unknown);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
