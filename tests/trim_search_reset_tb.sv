// Reset testbench for trim_search that counts unknown outputs after reset.
`timescale 1ns / 1ps

module trim_search_reset_tb;

    localparam int RUN_CYCLES  = 64;   // reset release to the end of a run
    localparam int WARM_CYCLES = 9;    // search cycles before the warm reset

    `include "trim_search_tb.svh"

    initial begin
        rst_n     = 1'b1;
        sleep     = 1'b0;
        trim_en   = 1'b1;
        replica_q = 1'bx;
    end

    // REPLICA COLUMN
    // The column reads back the last value written. Before the first write
    // its output is unknown, as from a column that has just powered up.
    logic stored = 1'bx;
    always @(posedge clk) begin
        if (busy && trim_we)
            stored <= replica_din;
        else
            replica_q <= stored;
    end

    // CHECKER
    // Every output bit is sampled at both clock edges and a quarter cycle
    // later, from the first assertion of reset to the end.
    logic [13:0] unknown = '0;     // bits seen as x or z
    bit          checking = 1'b0;

    task automatic sample(input string where);
        for (int i = 0; i < $bits(outputs); i++) begin
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("  output bit %0d unknown at %0.1f ns (%s)", i, $realtime, where);
            end
        end
    endtask

    always @(clk) begin
        if (checking) begin
            sample("edge");
            #5 sample("quarter cycle");
        end
    end

    always @(negedge rst_n) begin
        checking = 1'b1;
        #1 sample("reset asserted");
    end

    // SEQUENCE
    int unknowns;

    initial begin
        // Cold reset with the clock running and the column unknown
        repeat (2) @(posedge clk);
        #3 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;

        // Warm reset part-way through the search
        repeat (WARM_CYCLES) @(posedge clk);
        #5 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #3 rst_n = 1'b1;

        // Sleep and wake, then a full search
        repeat (4) @(posedge clk);
        #3 sleep = 1'b1;
        repeat (3) @(posedge clk);
        #3 sleep = 1'b0;
        repeat (RUN_CYCLES) @(posedge clk);

        if (done !== 1'b1)
            $display("  search not done %0d cycles after reset release", RUN_CYCLES);
        unknowns = $countones(unknown);
        $display("reset_unknowns = %0d", unknowns);
        if (done !== 1'b1)
            $fatal(1, "trim_search_reset_tb: the search did not finish");

        // Under +strict an unknown output stops the run, for make test
        if (unknowns != 0 && $test$plusargs("strict"))
            $fatal(1, "trim_search_reset_tb: FAIL");
        $finish;
    end

endmodule
