// Wake-pattern correlator

module wake_corr (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        rx_data,
    input  logic        field,
    input  logic [15:0] pattern,
    input  logic [1:0]  max_errors,
    input  logic        clear,
    output logic        wake,
    output logic        \bit ,
    output logic        bit_valid
);

    localparam int CENTRE = 7;

    // synchronise rx_data
    logic [1:0] rx_meta;
    logic       rx_sync;
    logic       rx_last;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rx_meta <= 2'b00;
        else        rx_meta <= {rx_meta[0], rx_data};

    assign rx_sync = rx_meta[1];

    // realign the bit phase on each edge, sample at the centre
    logic [3:0] phase;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rx_last   <= 1'b0;
            phase     <= 4'd0;
            \bit        <= 1'b0;
            bit_valid <= 1'b0;
        end else begin
            rx_last   <= rx_sync;
            bit_valid <= 1'b0;
            if (rx_sync != rx_last) begin
                phase <= 4'd0;
            end else begin
                phase <= phase + 4'd1;
                if (phase == CENTRE) begin
                    \bit        <= rx_sync;
                    bit_valid <= 1'b1;
                end
            end
        end

    // hold the register in reset while field is low
    // Assertion is asynchronous, so a carrier gap clears the register at once; release waits
    // two clocks, so the register never leaves reset on a partial clock.
    logic       field_gate_n;
    logic [1:0] field_hold;
    logic       run_n;

    assign field_gate_n = rst_n & field;

    always_ff @(posedge clk or negedge field_gate_n)
        if (!field_gate_n) field_hold <= 2'b00;
        else               field_hold <= {field_hold[0], 1'b1};

    assign run_n = field_hold[1];

    // shift the bits in and count them up to 16
    logic [15:0] shift;
    logic [4:0]  count;
    logic        fresh;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            shift <= 16'h0000;
            count <= 5'd0;
            fresh <= 1'b0;
        end else begin
            fresh <= 1'b0;
            if (clear) begin
                count <= 5'd0;
            end else if (bit_valid) begin
                shift <= {shift[14:0], \bit };
                fresh <= 1'b1;
                if (count != 5'd16) count <= count + 5'd1;
            end
        end

    // compare with the pattern
    logic [15:0] differ;
    logic [4:0]  distance;

    assign differ = shift ^ pattern;

    always_comb begin
        distance = 5'd0;
        for (int i = 0; i < 16; i++) distance = distance + {4'd0, differ[i]};
    end

    // raise wake on a match once armed, hold it until clear
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                                                      wake <= 1'b0;
        else if (clear)                                                  wake <= 1'b0;
        else if (fresh && count == 5'd16 && distance <= {3'd0, max_errors}) wake <= 1'b1;

endmodule
