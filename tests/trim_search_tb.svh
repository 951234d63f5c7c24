// Ports, clock and instance shared by the trim_search testbenches.

    logic       clk = 1'b0;
    logic       rst_n;
    logic       sleep;
    logic       trim_en;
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
