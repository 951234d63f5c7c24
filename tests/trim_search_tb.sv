// Self-checking testbench for trim_search around the model's replica column.
`timescale 1ns / 1ps

module trim_search_tb;

    localparam int NEVER      = 8;     // first passing code when none passes
    localparam int MAX_CYCLES = 40;    // trim_cycles, start to done
    localparam int LIMIT      = 200;   // edges before a run is abandoned
    localparam int CORNERS    = 5;

    `include "trim_search_tb.svh"

    int  errors;                       // in the running case
    int  failures;                     // failed checks over every case
    int  passed, failed;
    bit  reset_seen;
    int  worst_cycles;
    int  last_cycles;                  // start to done in the last run
    int  seed;

    task automatic report(input string text);
        errors++;
        if (errors <= 5)
            $display("  error at %0.1f ns: %s", $realtime, text);
    endtask

    // REPLICA TABLE
    // One row a corner of two fields, the codes at which a read that flips the
    // IOcell is right and those at which a read that leaves it unchanged is,
    // leftmost digit code 7. A mask holds the flipping reads in its low byte and
    // the unchanged reads in its high byte. $readmemb does not notice a short row
    // or a row too many, so every line is checked as text first.
    string       corner_name [CORNERS] = '{"tt_1v80_25c", "ss_1v62_m40c", "ff_1v98_85c",
                                           "sf_1v62_m40c", "fs_1v62_85c"};
    logic [15:0] corner_pass [CORNERS];
    string      table_path;

    task automatic table_error(input int line_number, input string text);
        $fatal(1, "replica table %s, line %0d: %s", table_path, line_number, text);
    endtask

    function automatic string stripped(input string line);
        int last;
        last = line.len() - 1;
        while (last >= 0 && (line[last] == "\n" || line[last] == "\r"
                             || line[last] == " " || line[last] == "\t"))
            last--;
        if (last < 0)
            return "";
        return line.substr(0, last);
    endfunction

    task automatic load_table();
        int         file, rows, line_number;
        bit         blank_seen;
        string      line, text;
        logic [7:0] loaded [2 * CORNERS];
        logic [7:0] flips, sames;

        file = $fopen(table_path, "r");
        if (file == 0)
            $fatal(1, "replica table %s cannot be opened", table_path);

        rows        = 0;
        line_number = 0;
        blank_seen  = 1'b0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            text = stripped(line);
            if (text.len() == 0) begin
                blank_seen = 1'b1;
            end else if (text.len() >= 2 && text.substr(0, 1) == "//") begin
                if (rows != 0 || blank_seen)
                    table_error(line_number, "comment below the rows");
            end else begin
                if (blank_seen)
                    table_error(line_number, "row after a blank line");
                if (rows == CORNERS)
                    table_error(line_number, "more than 5 rows");
                if (text.len() != 17 || text[8] != " ")
                    table_error(line_number, $sformatf("row of %0d characters, not two fields of 8 digits",
                                                       text.len()));
                for (int i = 0; i < 17; i++)
                    if (i != 8 && text[i] != "0" && text[i] != "1")
                        table_error(line_number, $sformatf("character '%s' is not a binary digit",
                                                           text.substr(i, i)));
                rows++;
            end
        end
        $fclose(file);
        if (rows != CORNERS)
            table_error(line_number, $sformatf("%0d rows, not 5", rows));

        foreach (loaded[i])
            loaded[i] = 'x;
        $readmemb(table_path, loaded, 0, 2 * CORNERS - 1);
        // Icarus misjudges $isunknown on an element of an automatic array taken
        // at a computed index, so each field is copied out first.
        for (int i = 0; i < CORNERS; i++) begin
            flips = loaded[2 * i];
            sames = loaded[2 * i + 1];
            if ($isunknown(flips) || $isunknown(sames))
                table_error(0, $sformatf("$readmemb left row %0d unknown", i + 1));
            corner_pass[i] = {sames, flips};
        end
    endtask

    // First code at which both kinds of read are right
    function automatic int first_pass(input logic [15:0] mask);
        for (int code = 0; code < 8; code++)
            if (mask[code] && mask[code + 8])
                return code;
        return NEVER;
    endfunction

    function automatic logic [15:0] from_code(input int code);
        return (code >= NEVER) ? 16'b0 : {2{8'hff << code}};
    endfunction

    function automatic logic [15:0] from_codes(input int flip, input int same);
        logic [15:0] flips, sames;
        flips = from_code(flip);
        sames = from_code(same);
        return {sames[15:8], flips[7:0]};
    endfunction

    function automatic string shown(input logic [15:0] mask);
        return $sformatf("%b %b", mask[7:0], mask[15:8]);
    endfunction

    // REPLICA COLUMN MODEL
    // A read is right at a code that the table passes for its kind, which the
    // IOcell's value before the copy decides. A wrong read leaves the IOcell on
    // the other value, whether it stayed at its preset or was pushed over.
    // Copies need the pulse generator, which is off while rst_n is low or sleep
    // is high and for two cycles after either is released.
    logic [15:0] pass_mask;
    logic       stored, iocell, dout;
    int         wake_edges;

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
        logic       write, alive, din, right;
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
        right = pass_mask[code + ((iocell === stored) ? 8 : 0)];
        if (alive && write)
            stored = iocell;
        else if (alive)
            iocell = right ? stored : !stored;

        // Output latch opens when rp closes, or at the falling edge on a timeout
        if (alive && !write) begin
            if (right)
                #2 dout = iocell;
            else
                #7 dout = iocell;
        end
    end

    always @(posedge replica_preset) begin
        #2 iocell = replica_din;
    end

    // CHECKERS
    realtime    t_rise, t_fall;
    logic       write_prev, din_prev, sleep_prev, after_hold, tested;
    logic [2:0] tested_code;
    logic [2:0] code_before = 3'd0;
    logic       preset_before_edge;

    always @(posedge clk) t_rise = $realtime;
    always @(negedge clk) t_fall = $realtime;

    // Every output but the end of the preset and the unchanged read's din moves
    // at a falling edge
    always @(code_read or busy or done or fail or trim_we) begin
        if (rst_n && reset_seen && $realtime != t_fall)
            report("output changed away from a falling edge");
    end

    always @(replica_din) begin
        if (rst_n && reset_seen && $realtime != t_fall && $realtime != t_rise)
            report("replica_din changed away from a clock edge");
    end

    // Before an unchanged read din keeps the written value past the falling
    // edge, while the write's load still holds the IOcell, and turns against
    // the read at the read's rising edge
    logic din_after_fall;

    always @(negedge clk) begin
        #0.5 din_after_fall = replica_din;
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

    // The generator's levels are clamped only while rst_n is low or sleep is
    // high, so a lower code at any other time has to be pulled down.
    always @(code_read) begin
        if (rst_n && reset_seen && !sleep && code_read < code_before)
            report($sformatf("code stepped down from %0d to %0d with the levels on",
                             code_before, code_read));
        code_before = code_read;
    end

    // SKIPPED CODE
    // A sleep seen at the edge that ends the second read of a code, when the
    // next code is already presented, loses that read's result. The search
    // then goes on from the presented code, so codes below it no longer count
    // and the restart is at the presented code.
    int         skip_floor;            // lowest code the result can rest on
    logic [2:0] restart_code;

    always @(posedge clk) begin
        if (rst_n && sleep && busy && !done) begin
            if (tested && code_read > tested_code && code_read > skip_floor)
                skip_floor = code_read;
            restart_code = code_read;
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
        logic write, waking;
        write  = busy & trim_we;
        waking = rst_n && (wake_edges < 2);

        if (reset_seen && $isunknown(outputs))
            report("output is X or Z");
        if (trim_addr !== 4'd0)
            report("trim_addr is not 0");

        if (rst_n) begin
            if (preset_before_edge && write)
                report("a write follows a preset");
            if (preset_before_edge && replica_din !== !din_prev)
                report("replica_din moved during the preset");

            // The read of 0 flips at even codes and the read of 1 at odd ones
            if (busy && !trim_we && write_prev && !sleep && !sleep_prev
                && preset_before_edge !== (din_prev === code_read[0]))
                report($sformatf("read of %b at code %0d %s", din_prev, code_read,
                                 preset_before_edge ? "preset, so it flips" : "not preset, so it is unchanged"));
            if (busy && !trim_we && write_prev && !sleep && !sleep_prev && !preset_before_edge) begin
                if (din_after_fall !== din_prev)
                    report("replica_din moved at the falling edge before an unchanged read");
                #1 if (replica_din !== !din_prev)
                    report("replica_din not against the unchanged read after its rising edge");
            end

            if (waking && write)
                report("write while the levels are clamped or waking");
            if (write && after_hold) begin
                if (tested && (replica_din !== 1'b0 || code_read !== restart_code))
                    report($sformatf("restart with din %b code %0d, not din 0 code %0d",
                                     replica_din, code_read, restart_code));
                if (!tested && replica_din !== 1'b1)
                    report("first write after the hold-off is not a 1");
                after_hold = 1'b0;
            end
            if (waking)
                after_hold = 1'b1;
            if (preset_before_edge)
                tested = 1'b1;
        end

        write_prev = write;
        din_prev   = replica_din;
        sleep_prev = sleep;
    end

    // CASE SETTINGS
    // Edges are counted from the last reset release. A negative sleep_edge
    // holds sleep high across the release. trim_en is tied high unless
    // enable_edge is set, and then rises 5 ns after that edge, so the next
    // edge starts the search.
    int      sleep_edge, sleep_length;
    realtime sleep_phase;
    int      reset_edge;
    int      enable_edge;              // trim_en rises after this edge
    int      drop_edge;                // trim_en falls after this edge
    int      glitch_edge;              // trim_en pulse over the next falling edge only
    int      expected_cycles;          // start to done, from a run with trim_en tied high
    bit      show;

    task automatic plain();
        sleep_edge      = 0;
        sleep_length    = 0;
        sleep_phase     = 2.0;
        reset_edge      = 0;
        enable_edge     = 0;
        drop_edge       = 0;
        glitch_edge     = 0;
        expected_cycles = 0;
        show            = 1'b1;
    endtask

    // ONE SEARCH
    task automatic run(input string name, input logic [15:0] mask);
        int  count, done_edge, first, expected_code, last_event;
        bit  expected_fail;

        errors        = 0;
        pass_mask     = mask;
        skip_floor    = 0;
        stored        = $urandom_range(1, 0);
        iocell        = $urandom_range(1, 0);
        dout          = $urandom_range(1, 0);

        // Reset values
        @(negedge clk);
        #3 rst_n = 1'b0;
        sleep   = 1'b0;
        trim_en = (enable_edge == 0) || (reset_edge > 0);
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
            if (enable_edge > 0)
                trim_en = 1'b0;
            repeat (2) @(posedge clk);
            tested     = 1'b0;
            after_hold = 1'b1;
            skip_floor = 0;
            @(negedge clk);
            #3 rst_n = 1'b1;
        end

        last_event = sleep_edge + sleep_length;
        if (drop_edge > last_event)
            last_event = drop_edge;
        count     = 0;
        done_edge = 0;
        while (count < LIMIT && (done_edge == 0 || count < done_edge + 6
                                 || count <= last_event + 3)) begin
            @(posedge clk);
            count++;
            if (sleep_edge > 0 && count == sleep_edge)
                sleep <= #(sleep_phase) 1'b1;
            if (sleep_edge != 0 && count == sleep_edge + sleep_length)
                sleep <= #(sleep_phase) 1'b0;
            if (enable_edge > 0 && count == enable_edge)
                trim_en <= #5 1'b1;
            if (drop_edge > 0 && count == drop_edge)
                trim_en <= #5 1'b0;
            if (glitch_edge > 0 && count == glitch_edge) begin
                trim_en <= #3 1'b1;
                trim_en <= #15 1'b0;
            end

            // Held at code 0 with the array the user's until trim_en is seen
            if (count >= 2 && count <= enable_edge) begin
                if (busy !== 1'b0)
                    report("busy high before trim_en was seen at a rising edge");
                if (code_read !== 3'd0 || trim_we || done || fail || replica_preset)
                    report("search moved before trim_en was seen at a rising edge");
            end

            first         = first_pass(mask & {2{8'hff << skip_floor}});
            expected_code = (first >= 7) ? 7 : first + 1;
            expected_fail = (first == NEVER);

            if (done && done_edge == 0) begin
                done_edge = count;
                if (busy)
                    report("busy with done");
            // busy follows the rising edge that sees trim_en, at the falling edge after it
            end else if (done_edge == 0 && count > enable_edge + (enable_edge > 0) && !busy) begin
                report("busy low before done");
            end
            if (done_edge != 0 && (!done || busy || trim_we || code_read !== expected_code
                                   || fail !== expected_fail))
                report("outputs moved after done");
        end
        sleep   = 1'b0;
        trim_en = 1'b1;

        last_cycles = done_edge - enable_edge;
        if (done_edge == 0)
            report("done never set");
        if (code_read !== expected_code)
            report($sformatf("code %0d, expected %0d", code_read, expected_code));
        if (fail !== expected_fail)
            report($sformatf("fail %b, expected %b", fail, expected_fail));
        if (sleep_edge == 0 && last_cycles > MAX_CYCLES)
            report($sformatf("%0d cycles from start to done, allowed %0d",
                             last_cycles, MAX_CYCLES));
        if (sleep_edge == 0 && expected_cycles > 0 && last_cycles != expected_cycles)
            report($sformatf("%0d cycles from start to done, %0d with trim_en tied high",
                             last_cycles, expected_cycles));
        if (sleep_edge == 0 && done_edge != 0 && last_cycles > worst_cycles)
            worst_cycles = last_cycles;

        failures += errors;
        if (errors == 0)
            passed++;
        else
            failed++;
        if (show || errors != 0)
            $display("%-6s %-44s code %0d fail %b done at cycle %0d",
                     (errors != 0) ? "FAIL" : "pass", name, code_read, fail, done_edge);
    endtask

    // CASES
    initial begin
        logic [15:0] masks [$];
        int         tied_cycles;
        string      guard;

        rst_n         = 1'b0;
        sleep         = 1'b0;
        trim_en       = 1'b1;
        failures      = 0;
        passed        = 0;
        failed        = 0;
        worst_cycles  = 0;
        reset_seen    = 1'b0;
        seed          = 7;
        void'($urandom(seed));

        if (!$value$plusargs("table=%s", table_path))
            table_path = "model/results/replica_pass.mem";
        load_table();

        // Each corner of the model, trim_en tied high and then held low for 5 edges
        for (int corner = 0; corner < CORNERS; corner++) begin
            plain();
            run(corner_name[corner], corner_pass[corner]);
            tied_cycles = last_cycles;
            guard = "";
            if (first_pass(corner_pass[corner]) != NEVER)
                guard = (corner_pass[corner][code_read] && corner_pass[corner][code_read + 8])
                        ? ", guard code passes" : ", guard code fails in the table";
            $display("corner %s: table %s, code %0d, fail %b, %0d cycles%s",
                     corner_name[corner], shown(corner_pass[corner]), code_read, fail, last_cycles,
                     guard);

            plain();
            enable_edge     = 5;
            expected_cycles = tied_cycles;
            run($sformatf("%s, trim_en raised after edge 5", corner_name[corner]),
                corner_pass[corner]);
        end

        // Every first passing code
        for (int pass = 0; pass <= NEVER; pass++) begin
            plain();
            if (pass == NEVER)
                run("replica passes at no code", from_code(pass));
            else
                run($sformatf("replica passes from code %0d", pass), from_code(pass));
        end

        // One kind of read right from a lower code than the other, both ways
        for (int low = 0; low < 7; low += 3)
            for (int high = low + 1; high <= NEVER; high += 3) begin
                plain();
                run($sformatf("flipping reads from %0d, unchanged from %0d", low, high),
                    from_codes(low, high));
                plain();
                run($sformatf("unchanged reads from %0d, flipping from %0d", low, high),
                    from_codes(high, low));
            end

        // Sleep at every cycle of the search, in the copy and in the low half
        for (int pass = 0; pass <= NEVER; pass += 2)
            masks.push_back(from_code(pass));
        for (int corner = 0; corner < CORNERS; corner++)
            masks.push_back(corner_pass[corner]);
        foreach (masks[m])
            for (int start = 1; start <= 38; start++)
                for (int length = 1; length <= 3; length += 2) begin
                    plain();
                    show         = 1'b0;
                    sleep_edge   = start;
                    sleep_length = length;
                    run($sformatf("table %s, sleep %0d+%0d, early", shown(masks[m]), start, length),
                        masks[m]);
                    sleep_phase = 12.0;
                    run($sformatf("table %s, sleep %0d+%0d, late", shown(masks[m]), start, length),
                        masks[m]);
                end
        $display("sleep at every cycle: %0d cases", masks.size() * 38 * 2 * 2);

        // Sleep already high at reset release, and a long sleep
        plain();
        sleep_edge   = -1;
        sleep_length = 7;
        run("sleep over reset release", from_code(3));

        plain();
        sleep_edge   = 26;
        sleep_length = 40;
        sleep_phase  = 7.0;
        run("long sleep at code 5", from_code(5));

        // Warm reset part-way through the search
        plain();
        reset_edge = 17;
        run("warm reset at cycle 17", from_code(4));

        plain();
        reset_edge = 30;
        run("warm reset at cycle 30", from_code(NEVER));

        // trim_en held low, then raised, and dropped after the start
        for (int pass = 0; pass <= NEVER; pass += 4) begin
            plain();
            run($sformatf("pass %0d, trim_en tied high", pass), from_code(pass));
            tied_cycles = last_cycles;

            for (int low = 1; low <= 21; low += 10) begin
                plain();
                enable_edge     = low;
                expected_cycles = tied_cycles;
                run($sformatf("pass %0d, trim_en raised after edge %0d", pass, low), from_code(pass));
            end

            for (int after = 1; after <= 41; after += 10) begin
                plain();
                enable_edge     = 4;
                drop_edge       = 4 + after;
                expected_cycles = tied_cycles;
                run($sformatf("pass %0d, trim_en dropped after edge %0d", pass, drop_edge),
                    from_code(pass));
            end
        end

        plain();
        enable_edge  = 12;
        sleep_edge   = 8;
        sleep_length = 10;
        run("trim_en rises in sleep", from_code(2));

        plain();
        enable_edge = 8;
        reset_edge  = 17;
        run("trim_en low after a warm reset", from_code(4));

        plain();
        enable_edge = 9;
        glitch_edge = 4;
        run("trim_en pulse over a falling edge only", from_code(1));

        $display("worst case %0d cycles from start to done", worst_cycles);
        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failures);
        $display("worst_cycles = %0d", worst_cycles);

        // Under +strict a failed check stops the run, for make test
        if (failures != 0 && $test$plusargs("strict"))
            $fatal(1, "trim_search_tb: FAIL");
        $finish;
    end

endmodule
