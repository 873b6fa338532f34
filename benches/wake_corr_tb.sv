// Correlator testbench on recorded streams

`timescale 1ps / 1ps

module wake_corr_tb;

    localparam int MAX_BITS    = 4096;
    localparam int MAX_SAMPLES = 65536;
    localparam int MAX_MARKS   = 64;
    localparam int MAX_REPORTS = 8;

    // correlator, with reset and the asynchronous inputs unknown until the first stream
    logic        clk = 1'b0;
    logic        rst_n;
    logic        rx_data;
    logic        field;
    logic [15:0] pattern = 16'h0000;
    logic [1:0]  max_errors = 2'd0;
    logic        clear = 1'b0;
    wire         wake;
    wire         bit_out;
    wire         bit_valid;

    wake_corr dut (
        .clk(clk), .rst_n(rst_n), .rx_data(rx_data), .field(field),
        .pattern(pattern), .max_errors(max_errors), .clear(clear),
        .wake(wake), .\bit (bit_out), .bit_valid(bit_valid)
    );

    // one stream as read
    reg [8*40:1] name;
    longint      clock_ps, phase_ps, start_ps, delay_ps, end_ps;
    int          bit_count, sample_count, clear_count, wake_count, counted_expected;
    logic [1:0]  bit_value [MAX_BITS];
    longint      sample_ps [MAX_SAMPLES];
    logic        sample_rx [MAX_SAMPLES];
    logic        sample_field [MAX_SAMPLES];
    logic        sample_carrier [MAX_SAMPLES];
    int          clear_after [MAX_MARKS];
    int          wake_expected_at [MAX_MARKS];

    // totals
    int failures = 0;
    int streams = 0;
    int bits_checked = 0;
    int pulses_seen = 0;
    int reports = 0;

    // state shared by the processes of a stream
    int          generation = 0;
    longint      base_ps = 0;
    longint      field_changed_ps = 0;
    longint      carrier_changed_ps = 0;
    logic        carrier = 1'b0;
    int          pulses = 0;
    logic        pulse_bit = 1'b0;
    logic        wake_predicted = 1'b0;
    int          stream_number = 0;
    int          stray = 0;

    // An automatic queue crashes vvp 13 at start-up, so the prediction lives here.
    int          predicted [$];

    task automatic fail(input string text);
        failures++;
        if (reports < MAX_REPORTS) $display("FAIL %0s: %0s", name, text);
        reports++;
    endtask

    // count the recovered bits
    always @(posedge clk)
        if (rst_n && bit_valid === 1'b1) begin
            pulses++;
            pulses_seen++;
            pulse_bit = bit_out;
        end

    task automatic wait_until(input longint at_ps);
        if (at_ps > $time) #(at_ps - $time);
    endtask

    // divide the carrier: no carrier, no clock
    task automatic run_clock(input int mine);
        wait_until(base_ps + phase_ps);
        while (generation == mine) begin
            clk = carrier;
            #(clock_ps / 2);
            clk = 1'b0;
            #(clock_ps - clock_ps / 2);
        end
    endtask

    task automatic drive_samples(input int mine);
        for (int i = 0; i < sample_count && generation == mine; i++) begin
            wait_until(base_ps + sample_ps[i]);
            if (generation != mine) break;
            rx_data = sample_rx[i];
            if (field !== sample_field[i]) field_changed_ps = $time;
            if (carrier !== sample_carrier[i]) carrier_changed_ps = $time;
            field = sample_field[i];
            carrier = sample_carrier[i];
        end
    endtask

    // predict wake from the sent bits and the arming rule
    // Count by loop: $countones of an expression inside a function gives wrong counts in Icarus 13.
    function automatic int distance(input logic [15:0] window);
        logic [15:0] differ;
        int          count;
        differ = window ^ pattern;
        count = 0;
        for (int i = 0; i < 16; i++) count += differ[i];
        return count;
    endfunction

    task automatic run_stream;
        logic [15:0] window;
        int          since;
        int          counted;
        longint      delayed_ps;
        logic        high;
        logic        previous_high;

        // stop the previous stream's clock, then reset the correlator
        generation++;
        reports = 0;
        #(clock_ps);
        rst_n = 1'b0;
        clear = 1'b0;
        #(4 * clock_ps);
        base_ps = $time;
        rx_data = sample_rx[0];
        field = sample_field[0];
        carrier = sample_carrier[0];
        field_changed_ps = base_ps;
        carrier_changed_ps = base_ps;
        pulses = 0;
        wake_predicted = 1'b0;
        stream_number = streams;
        fork
            run_clock(generation);
            drive_samples(generation);
        join_none
        wait_until(base_ps + phase_ps + clock_ps / 4);
        rst_n = 1'b1;

        predicted.delete();
        window = 16'h0000;
        since = 0;
        counted = 0;
        high = 1'b0;
        for (int k = 0; k < bit_count; k++) begin
            delayed_ps = base_ps + start_ps + k * 16 * clock_ps + delay_ps;
            previous_high = high;

            // open the window for bit_valid, well after any realignment on the edge
            wait_until(delayed_ps + 4 * clock_ps);
            stray = pulses;
            pulses = 0;

            // count the bit if field is high and the clock runs
            wait_until(delayed_ps + 14 * clock_ps);
            if (field_changed_ps > delayed_ps + 15 * clock_ps / 2)
                fail($sformatf("field changed while bit %0d was decided", k));
            if (field && carrier_changed_ps > delayed_ps + 9 * clock_ps)
                fail($sformatf("the carrier started or stopped while bit %0d was decided", k));
            high = field && carrier;
            if (high) begin
                if (bit_value[k] > 1)
                    fail($sformatf("bit %0d is unknown in the stream but field is high", k));
                window = {window[14:0], bit_value[k][0]};
                since++;
                counted++;
                if (since >= 16 && distance(window) <= max_errors && !wake_predicted) begin
                    wake_predicted = 1'b1;
                    predicted.push_back(k);
                end
            end else begin
                since = 0;
            end

            // compare the recovered bit and wake
            wait_until(delayed_ps + 17 * clock_ps);
            if (high) begin
                bits_checked++;
                if (previous_high && stray != 0)
                    fail($sformatf("%0d bit_valid pulses between bits %0d and %0d", stray, k - 1, k));
                if (pulses != 1)
                    fail($sformatf("%0d bit_valid pulses for bit %0d", pulses, k));
                else if (pulse_bit !== bit_value[k][0])
                    fail($sformatf("bit %0d recovered as %b, sent %b", k, pulse_bit, bit_value[k][0]));
            end
            pulses = 0;
            if (wake !== wake_predicted)
                fail($sformatf("wake is %b after bit %0d, predicted %b", wake, k, wake_predicted));

            // clear between two decisions
            for (int c = 0; c < clear_count; c++)
                if (clear_after[c] == k) begin
                    wait_until(delayed_ps + 18 * clock_ps);
                    @(negedge clk) clear = 1'b1;
                    @(negedge clk) clear = 1'b0;
                    wake_predicted = 1'b0;
                    since = 0;
                end
        end
        wait_until(base_ps + end_ps);

        // hold the prediction to what the stream expects
        if (counted != counted_expected)
            fail($sformatf("%0d bits counted with field high, the stream expects %0d", counted, counted_expected));
        if (predicted.size() != wake_count)
            fail($sformatf("wake predicted %0d times, the stream expects %0d", predicted.size(), wake_count));
        else
            foreach (predicted[i])
                if (predicted[i] != wake_expected_at[i])
                    fail($sformatf("wake predicted at bit %0d, the stream expects bit %0d",
                                   predicted[i], wake_expected_at[i]));
        $display("%0s: %0d bits, %0d counted, wake at %0d bits, %0d failures so far",
                 name, bit_count, counted, predicted.size(), failures);
        streams++;
    endtask

    // read the streams and run each
    initial begin
        reg [8*1024:1] path;
        reg [8*1024:1] vcd;
        reg [8*40:1]   key;
        reg [8*4096:1] line;
        int            fd, code, index, value, rx, fl, on;
        int            bits_stated, samples_stated, wakes_stated;
        logic [15:0]   word;

        if (!$value$plusargs("streams=%s", path)) begin
            $display("FAIL: no +streams=FILE given");
            failures++;
        end else begin
            if ($value$plusargs("vcd=%s", vcd)) begin
                $dumpfile(vcd);
                $dumpvars(0, wake_corr_tb.dut, wake_predicted, stream_number, carrier);
            end
            fd = $fopen(path, "r");
            if (fd == 0) begin
                $display("FAIL: cannot open %0s", path);
                failures++;
            end else begin
                while ($fscanf(fd, "%s", key) == 1) begin
                    case (key)
                        "#": code = $fgets(line, fd);
                        "stream": begin
                            code = $fscanf(fd, "%s", name);
                            bit_count = 0; sample_count = 0; clear_count = 0; wake_count = 0;
                            counted_expected = -1;
                        end
                        "pattern": begin code = $fscanf(fd, "%h", word); pattern = word; end
                        "max_errors": begin code = $fscanf(fd, "%d", value); max_errors = value; end
                        "clock_ps": code = $fscanf(fd, "%d", clock_ps);
                        "phase_ps": code = $fscanf(fd, "%d", phase_ps);
                        "start_ps": code = $fscanf(fd, "%d", start_ps);
                        "delay_ps": code = $fscanf(fd, "%d", delay_ps);
                        "end_ps": code = $fscanf(fd, "%d", end_ps);
                        "bits": code = $fscanf(fd, "%d", bits_stated);
                        "samples": code = $fscanf(fd, "%d", samples_stated);
                        "expect_wakes": code = $fscanf(fd, "%d", wakes_stated);
                        "b": begin
                            code = $fscanf(fd, "%d %d", index, value);
                            bit_value[index] = value;
                            bit_count = index + 1;
                        end
                        "clear": begin code = $fscanf(fd, "%d", clear_after[clear_count]); clear_count++; end
                        "w": begin code = $fscanf(fd, "%d", wake_expected_at[wake_count]); wake_count++; end
                        "expect_counted": code = $fscanf(fd, "%d", counted_expected);
                        "s": begin
                            code = $fscanf(fd, "%d %d %d %d", sample_ps[sample_count], rx, fl, on);
                            sample_rx[sample_count] = rx;
                            sample_field[sample_count] = fl;
                            sample_carrier[sample_count] = on;
                            sample_count++;
                        end
                        "end": begin
                            if (bit_count == 0 || sample_count == 0 || counted_expected < 0) begin
                                $display("FAIL %0s: the stream has no bits, samples or expectation", name);
                                failures++;
                            end else if (bit_count > MAX_BITS || sample_count > MAX_SAMPLES
                                         || clear_count > MAX_MARKS || wake_count > MAX_MARKS) begin
                                $display("FAIL %0s: the stream is longer than the testbench holds", name);
                                failures++;
                            end else if (bit_count != bits_stated || sample_count != samples_stated
                                         || wake_count != wakes_stated) begin
                                $display("FAIL %0s: the stream is cut short", name);
                                failures++;
                            end else begin
                                run_stream();
                            end
                        end
                        default: begin
                            $display("FAIL: unknown line '%0s' in %0s", key, path);
                            failures++;
                        end
                    endcase
                end
                $fclose(fd);
            end
        end

        // a bench that ran nothing has failed
        if (streams == 0) begin
            $display("FAIL: no stream was run");
            failures++;
        end
        if (bits_checked == 0 || pulses_seen == 0) begin
            $display("FAIL: no recovered bit was checked");
            failures++;
        end
        generation++;
        $display("streams = %0d", streams);
        $display("bits_checked = %0d", bits_checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
