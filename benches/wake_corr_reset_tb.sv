// Correlator reset test

`timescale 1ns / 1ps

module wake_corr_reset_tb;

    logic        clk;
    logic        rst_n;
    logic        rx_data;
    logic        field;
    logic [15:0] pattern;
    logic [1:0]  max_errors;
    logic        clear;
    wire         wake;
    wire         bit_out;
    wire         bit_valid;

    wake_corr dut (
        .clk(clk), .rst_n(rst_n), .rx_data(rx_data), .field(field),
        .pattern(pattern), .max_errors(max_errors), .clear(clear),
        .wake(wake), .\bit (bit_out), .bit_valid(bit_valid)
    );

    integer      seed = 20251;
    int          checks = 0;
    logic [2:0]  unknown = 3'b000;

    // count each output that is ever X or Z
    task automatic check_outputs(input string when);
        logic [2:0] now;
        now = {$isunknown(wake), $isunknown(bit_out), $isunknown(bit_valid)};
        if (now != 3'b000 && (now & ~unknown) != 3'b000)
            $display("unknown output at %0t ns (%s): wake=%b bit=%b bit_valid=%b",
                     $realtime, when, wake, bit_out, bit_valid);
        unknown = unknown | now;
        checks++;
    endtask

    initial begin
        // start with every input unknown
        {clk, rst_n, rx_data, field, pattern, max_errors, clear} = 'x;
        #100;

        // assert reset with the other inputs still unknown
        rst_n = 1'b0;
        #1;
        check_outputs("reset asserted, inputs unknown");
        repeat (4) begin
            clk = 1'b0; #295; clk = 1'b1; #295;
            check_outputs("reset held, clock running");
        end

        // drive the inputs, then release reset
        rx_data = 1'b1; field = 1'b0; pattern = 16'hA5C3; max_errors = 2'd1; clear = 1'b0;
        clk = 1'b0; #295; clk = 1'b1; #295;
        check_outputs("reset held, inputs known");
        rst_n = 1'b1;

        // run with random inputs after reset
        repeat (4000) begin
            clk = 1'b0; #100;
            if ($unsigned($random(seed)) % 12 == 0) rx_data = ~rx_data;
            if ($unsigned($random(seed)) % 300 == 0) field = ~field;
            clear = ($unsigned($random(seed)) % 400 == 0);
            if ($unsigned($random(seed)) % 500 == 0) max_errors = $unsigned($random(seed)) % 4;
            if ($unsigned($random(seed)) % 500 == 0) pattern = $random(seed);
            #195; clk = 1'b1; #1;
            check_outputs("after reset");
            #294;
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown[2] + unknown[1] + unknown[0]);
        $finish;
    end

endmodule
