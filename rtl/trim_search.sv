// Start-up search for the read-level code on the replica column.
`timescale 1ns / 1ps

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sleep,
    input  logic       trim_en,   // low until the search starts: held at code 0
    input  logic       replica_q,
    output logic [2:0] code_read,
    output logic       busy,
    output logic       done,
    output logic       fail,
    output logic       trim_we,
    output logic [3:0] trim_addr,
    output logic       replica_din,
    output logic       replica_preset
);

    typedef enum logic [2:0] {
        WAIT,      // hold-off after reset or sleep
        INIT,      // write 1 before the first code
        WRITE0,
        READ0,     // IOcell preset to 1 at even codes
        WRITE1,
        READ1,     // IOcell preset to 0 at odd codes
        FINISH
    } step_t;

    // The rising-edge state plans the next cycle, and the falling-edge
    // registers present that plan to the row decoder and the generator.
    step_t      plan;          // access of the next cycle
    step_t      current;       // access of the running cycle
    logic [2:0] plan_code;
    logic [2:0] test_code;     // code whose four copies are being checked
    logic       plan_fail;
    logic       wake;          // first wake cycle has passed
    logic       started;       // initial write has been made
    logic       read0_pass;
    logic       enabled;       // trim_en seen high since reset
    logic       held;          // search not yet enabled

    assign held = !(enabled || trim_en);

    logic [2:0] next_code;
    assign next_code = (test_code == 3'd7) ? 3'd7 : test_code + 3'd1;

    // RISING EDGE: RESULTS AND NEXT ACCESS
    // replica_q is taken at the rising edge that ends a read, after the
    // falling edge has closed any copy that timed out, so the output latch
    // has had the whole low half-cycle to settle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            plan       <= WAIT;
            current    <= WAIT;
            plan_code  <= 3'd0;
            test_code  <= 3'd0;
            plan_fail  <= 1'b0;
            wake       <= 1'b0;
            started    <= 1'b0;
            read0_pass <= 1'b0;
            enabled    <= 1'b0;
        end else begin
            current <= plan;
            if (trim_en)
                enabled <= 1'b1;

            if (plan == FINISH) begin
                plan <= FINISH;

            // A copy that overlapped sleep cannot be trusted, and the cycle
            // that starts now has no copy, so the search starts again from a
            // first write at the code it presents. The code never steps down,
            // because a short sleep can end before the next falling edge with
            // the levels already rising. A sleep over the second read of a code
            // therefore skips that code. Until trim_en has been seen high the
            // search waits here too, at code 0.
            end else if (sleep || held) begin
                current   <= WAIT;
                plan      <= WAIT;
                test_code <= plan_code;
                wake      <= 1'b0;

            end else begin
                if (current == INIT)
                    started <= 1'b1;
                if (current == READ0)
                    read0_pass <= (replica_q == 1'b0);

                case (plan)
                    WAIT: begin
                        wake <= 1'b1;
                        if (wake && started)
                            plan <= WRITE0;
                        else if (wake)
                            plan <= INIT;
                    end

                    INIT:   plan <= WRITE0;
                    READ0:  plan <= WRITE1;
                    WRITE1: plan <= READ1;

                    // Step the code at the falling edge of the second read,
                    // before its result is known. If the code passes, the step
                    // is the guard step and the write that follows is spare.
                    READ1: begin
                        plan      <= WRITE0;
                        plan_code <= next_code;
                    end

                    WRITE0: begin
                        if (current != READ1) begin
                            plan <= READ0;
                        end else if (read0_pass && replica_q) begin
                            plan <= FINISH;
                        end else if (test_code == 3'd7) begin
                            plan      <= FINISH;
                            plan_fail <= 1'b1;
                        end else begin
                            plan      <= READ0;
                            test_code <= next_code;
                        end
                    end

                    default: plan <= FINISH;
                endcase
            end
        end
    end

    // FALLING EDGE: OUTPUTS
    // Every output but the end of the preset and the unchanged read's din moves
    // here, half a cycle away from the decoder's sampling edge. The replica
    // IOcell is preset in the low half of the write ahead of a read, from the
    // value on replica_din. replica_din takes the value opposite to the one read,
    // which also turns the opposing path against the read. Only one read of each
    // code's pair is preset, so that one flips the IOcell and the other finds it
    // holding the value just written. The read of 0 flips at even codes and the
    // read of 1 at odd codes, so the two values trade kinds from one code to the
    // next.
    // The write's load holds the IOcell to din for up to a nanosecond after the
    // falling edge, so before the unchanged read din keeps the written value
    // until the read's rising edge, or the load would preset the IOcell too.
    logic preset_set;          // toggles at the falling edge
    logic preset_clear;        // follows at the rising edge
    logic din_fall;            // replica_din as the falling edge plans it
    logic late_set;            // toggles at the rising edge of an unchanged read
    logic late_clear;          // follows at the falling edge
    logic unchanged_read;
    assign unchanged_read = (plan == READ0 && plan_code[0]) || (plan == READ1 && !plan_code[0]);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_read   <= 3'd0;
            busy        <= 1'b1;  // decoder stays with the search in reset
            done        <= 1'b0;
            fail        <= 1'b0;
            trim_we     <= 1'b0;
            din_fall    <= 1'b0;
            preset_set  <= 1'b0;
            late_clear  <= 1'b0;
        end else begin
            code_read <= plan_code;
            busy      <= (plan != FINISH) && enabled;
            done      <= (plan == FINISH);
            fail      <= plan_fail;
            trim_we   <= (plan == INIT) || (plan == WRITE0) || (plan == WRITE1);

            late_clear <= late_set;
            case (plan)
                INIT, WRITE1: din_fall <= 1'b1;
                WRITE0:       din_fall <= 1'b0;
                READ0:        din_fall <= unchanged_read ? 1'b0 : 1'b1;
                READ1:        din_fall <= unchanged_read ? 1'b1 : 1'b0;
                default:      din_fall <= din_fall;
            endcase

            if ((plan == READ0 && !plan_code[0]) || (plan == READ1 && plan_code[0]))
                preset_set <= ~preset_set;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            preset_clear <= 1'b0;
            late_set     <= 1'b0;
        end else begin
            preset_clear <= preset_set;
            if (unchanged_read && !sleep && !held)
                late_set <= ~late_set;
        end
    end

    assign replica_preset = preset_set ^ preset_clear;
    assign replica_din    = din_fall ^ late_set ^ late_clear;
    assign trim_addr      = 4'd0;

endmodule
