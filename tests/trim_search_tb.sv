// Self-checking testbench for trim_search around a behavioural replica column.
`timescale 1ns / 1ps

module trim_search_tb;

    localparam int NEVER      = 8;     // replica that passes at no code
    localparam int MAX_CYCLES = 40;    // reset release to done
    localparam int LIMIT      = 160;   // edges before a run is abandoned

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       sleep = 1'b0;
    logic       trim_en = 1'b1;
    logic       replica_q;
    logic [2:0] code_read;
    logic       busy, done, fail, trim_we;
    logic [3:0] trim_addr;
    logic       replica_din, replica_preset;

    trim_search dut (
        .clk, .rst_n, .sleep, .trim_en, .replica_q,
        .code_read, .busy, .done, .fail, .trim_we, .trim_addr,
        .replica_din, .replica_preset
    );

    always #10 clk = ~clk;             // 50 MHz

    logic [13:0] outputs;
    assign outputs = {code_read, busy, done, fail, trim_we, trim_addr, replica_din, replica_preset};

    int  errors;                       // in the running case
    int  passed, failed;
    bit  reset_seen;
    int  worst_cycles;
    int  seed;

    task automatic report(input string text);
        errors++;
        if (errors <= 5)
            $display("  error at %0.1f ns: %s", $realtime, text);
    endtask

    // REPLICA COLUMN MODEL
    // A read copies the replica cell into the IOcell only from code pass_from
    // upwards; otherwise the IOcell keeps its preset and dout shows it. Copies
    // need the pulse generator, which is off while rst_n is low or sleep is
    // high and for two cycles after either is released.
    int   pass_from;
    logic stored, iocell, dout;
    int   wake_edges;

    assign replica_q = dout;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            wake_edges <= 0;
        else if (sleep)
            wake_edges <= 0;
        else if (wake_edges < 2)
            wake_edges <= wake_edges + 1;
    end

    always @(posedge clk) begin : access
        logic       write, alive, din;
        logic [2:0] code;
        write = busy & trim_we;
        code  = code_read;
        din   = replica_din;
        alive = rst_n && !sleep && (wake_edges == 2);

        #1;
        if (write && alive)
            iocell = din;

        #2;
        alive = alive && rst_n && !sleep;
        if (alive && write)
            stored = iocell;
        else if (alive && code >= pass_from)
            iocell = stored;

        // Output latch opens when rp closes, or at the falling edge on a timeout
        if (alive && !write) begin
            if (code >= pass_from)
                #2 dout = iocell;
            else
                #7 dout = iocell;
        end
    end

    always @(posedge replica_preset) begin
        #2 iocell = replica_din;
    end

    // CHECKERS
    realtime t_rise, t_fall;
    logic    write_prev, din_prev, after_hold, tested;
    logic [2:0] tested_code;
    logic    preset_before_edge;

    always @(posedge clk) t_rise = $realtime;
    always @(negedge clk) t_fall = $realtime;

    // Every output but the end of the preset moves at a falling edge
    always @(code_read or replica_din or busy or done or fail or trim_we) begin
        if (rst_n && reset_seen && $realtime != t_fall)
            report("output changed away from a falling edge");
    end

    always @(replica_preset) begin
        if (rst_n && reset_seen) begin
            if (replica_preset && $realtime != t_fall)
                report("preset rose away from a falling edge");
            if (!replica_preset && $realtime != t_rise)
                report("preset fell away from a rising edge");
        end
    end

    always @(posedge replica_preset) begin
        if (rst_n) begin
            if (!write_prev)
                report("preset outside a write cycle");
            if (replica_din === din_prev)
                report("preset value equals the value just written");
        end
    end

    always @(negedge clk) begin
        #1;
        if (reset_seen && $isunknown(outputs))
            report("output is X or Z");
    end

    always @(negedge clk) begin
        #9.5 preset_before_edge = replica_preset;
    end

    always @(negedge replica_preset) begin
        if (rst_n) tested_code = code_read;
    end

    // A write must not be issued where the search could know that the pulse
    // generator is still off, which is every edge with its wake count below 2.
    // The write at the first edge that sees sleep is issued before sleep is seen.
    always @(posedge clk) begin : sequence_check
        logic write, held;
        write = busy & trim_we;
        held  = rst_n && (wake_edges < 2);

        if (reset_seen && $isunknown(outputs))
            report("output is X or Z");
        if (trim_addr !== 4'd0)
            report("trim_addr is not 0");

        if (rst_n) begin
            if (preset_before_edge && write)
                report("a write follows a preset");
            if (preset_before_edge && replica_din !== !din_prev)
                report("replica_din moved during the preset");

            if (held && write)
                report("write while the levels are clamped or waking");
            if (write && after_hold) begin
                if (tested && (replica_din !== 1'b0 || code_read !== tested_code))
                    report($sformatf("restart with din %b code %0d, not din 0 code %0d",
                                     replica_din, code_read, tested_code));
                if (!tested && replica_din !== 1'b1)
                    report("first write after the hold-off is not a 1");
                after_hold = 1'b0;
            end
            if (held)
                after_hold = 1'b1;
            if (preset_before_edge)
                tested = 1'b1;
        end

        write_prev = write;
        din_prev   = replica_din;
    end

    // ONE SEARCH
    // A negative sleep_edge holds sleep high across the reset release.
    task automatic run(input string name, input int pass, input int sleep_edge = 0,
                       input int sleep_length = 0, input realtime phase = 2.0,
                       input int reset_edge = 0, input bit show = 1'b1);
        int  count, done_edge, expected_code;
        bit  expected_fail;

        errors        = 0;
        pass_from     = pass;
        expected_code = (pass >= 7) ? 7 : pass + 1;
        expected_fail = (pass == NEVER);
        stored        = $urandom_range(1, 0);
        iocell        = $urandom_range(1, 0);
        dout          = $urandom_range(1, 0);

        // Reset values
        @(negedge clk);
        #3 rst_n = 1'b0;
        sleep = 1'b0;
        #1;
        reset_seen = 1'b1;
        if (outputs !== {3'd0, 1'b1, 1'b0, 1'b0, 1'b0, 4'd0, 1'b0, 1'b0})
            report("wrong values in reset");
        repeat (3) @(posedge clk);

        tested     = 1'b0;
        after_hold = 1'b1;
        write_prev = 1'b0;
        @(negedge clk);
        if (sleep_edge < 0)
            sleep = 1'b1;
        #3 rst_n = 1'b1;

        // Second release after a warm reset part-way through the search
        if (reset_edge > 0) begin
            repeat (reset_edge) @(posedge clk);
            #5 rst_n = 1'b0;
            #0.1;
            if ({code_read, busy, done, fail, trim_we, replica_preset}
                !== {3'd0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0})
                report("warm reset did not clear the outputs");
            repeat (2) @(posedge clk);
            tested     = 1'b0;
            after_hold = 1'b1;
                @(negedge clk);
            #3 rst_n = 1'b1;
        end

        count     = 0;
        done_edge = 0;
        while (count < LIMIT && (done_edge == 0 || count < done_edge + 6
                                 || count <= sleep_edge + sleep_length + 3)) begin
            @(posedge clk);
            count++;
            if (sleep_edge > 0 && count == sleep_edge)
                sleep <= #(phase) 1'b1;
            if (sleep_edge != 0 && count == sleep_edge + sleep_length)
                sleep <= #(phase) 1'b0;

            if (done && done_edge == 0) begin
                done_edge = count;
                if (busy)
                    report("busy with done");
            end else if (done_edge == 0 && !busy) begin
                report("busy low before done");
            end
            if (done_edge != 0 && (!done || busy || trim_we || code_read !== expected_code
                                   || fail !== expected_fail))
                report("outputs moved after done");
        end
        sleep = 1'b0;

        if (done_edge == 0)
            report("done never set");
        if (code_read !== expected_code)
            report($sformatf("code %0d, expected %0d", code_read, expected_code));
        if (fail !== expected_fail)
            report($sformatf("fail %b, expected %b", fail, expected_fail));
        if (sleep_edge == 0 && done_edge > MAX_CYCLES)
            report($sformatf("%0d cycles to done, allowed %0d", done_edge, MAX_CYCLES));
        if (sleep_edge == 0 && done_edge > worst_cycles)
            worst_cycles = done_edge;

        if (errors == 0)
            passed++;
        else
            failed++;
        if (show || errors != 0)
            $display("%-6s %-34s code %0d fail %b done at cycle %0d",
                     (errors == 0) ? "pass" : "FAIL", name, code_read, fail, done_edge);
    endtask

    // CASES
    initial begin
        passed       = 0;
        failed       = 0;
        worst_cycles = 0;
        reset_seen   = 1'b0;
        seed         = 7;
        void'($urandom(seed));

        for (int pass = 0; pass <= NEVER; pass++) begin
            if (pass == NEVER)
                run("replica passes at no code", pass);
            else
                run($sformatf("replica passes from code %0d", pass), pass);
        end

        // Sleep at every cycle of the search, in the copy and in the low half
        for (int pass = 0; pass <= NEVER; pass += 2)
            for (int start = 1; start <= 38; start++)
                for (int length = 1; length <= 3; length += 2) begin
                    run($sformatf("pass %0d, sleep %0d+%0d, early", pass, start, length),
                        pass, start, length, 2.0, 0, 1'b0);
                    run($sformatf("pass %0d, sleep %0d+%0d, late", pass, start, length),
                        pass, start, length, 12.0, 0, 1'b0);
                end
        $display("sleep at every cycle: %0d cases", passed + failed - NEVER - 1);

        // Sleep already high at reset release, and a long sleep
        run("sleep over reset release", 3, -1, 7, 2.0);
        run("long sleep at code 5", 5, 26, 40, 7.0);

        // Warm reset part-way through the search
        run("warm reset at cycle 17", 4, 0, 0, 2.0, 17);
        run("warm reset at cycle 30", NEVER, 0, 0, 2.0, 30);

        $display("worst case %0d cycles from reset release to done", worst_cycles);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "trim_search testbench failed");
        $finish;
    end

endmodule
