`timescale 1ns / 1ps

module sinc3_tb;

    localparam real PERIOD = 200.0;
    localparam real DIN_DELAY = 20.0;
    localparam int TAPS = 190;
    localparam int LATENCY = 3;
    localparam int DATA_MAX = 262143;
    localparam int DATA_MIN = -262144;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic din = 1'b0;
    logic [18:0] data;
    logic valid;

    real vin = 0.0;
    logic model_dout;

    ragsum_model model (
        .clk(clk),
        .vinp(1.65 + vin / 2.0),
        .vinn(1.65 - vin / 2.0),
        .trim(5'd0),
        .chop(1'b0),
        .pd(1'b0),
        .dout(model_dout)
    );

    sinc3_decimator dut (
        .CLK(clk),
        .RST_N(rst_n),
        .DIN(din),
        .DATA(data),
        .VALID(valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // sinc3 weights, three 64-sample boxes convolved
    int weights[TAPS];

    initial begin
        int box[64];
        int two[127];
        foreach (box[i]) box[i] = 1;
        foreach (two[i]) two[i] = 0;
        foreach (weights[i]) weights[i] = 0;
        for (int i = 0; i < 64; i++)
            for (int j = 0; j < 64; j++)
                two[i + j] += box[i] * box[j];
        for (int i = 0; i < 127; i++)
            for (int j = 0; j < 64; j++)
                weights[i + j] += two[i] * box[j];
    end

    // samples as the decimator takes them on the falling edge, 0 before it counts
    int samples[$];
    int counted_samples = 0;
    int edges_since_release = 0;
    int failures = 0;
    int words_checked = 0;
    int words_at_max = 0;
    int words_at_min = 0;
    int releases = 0;
    int first_words = 0;
    bit first_word_due = 1'b0;

    always @(posedge clk)
        if (rst_n) edges_since_release <= edges_since_release + 1;
        else edges_since_release <= 0;

    function automatic int expected_word();
        longint sum = 0;
        int newest = samples.size() - 1 - LATENCY;
        for (int k = 0; k < TAPS; k++)
            if (newest - k >= 0) sum += longint'(weights[k]) * samples[newest - k];
        if (sum > longint'(DATA_MAX)) return DATA_MAX;
        if (sum < longint'(DATA_MIN)) return DATA_MIN;
        return int'(sum);
    endfunction

    always @(negedge clk) begin
        int expected;
        int actual;
        int window;
        if (valid) begin
            expected = expected_word();
            actual = int'($signed(data));
            window = counted_samples - LATENCY;
            words_checked++;
            if (actual == DATA_MAX) words_at_max++;
            if (actual == DATA_MIN) words_at_min++;
            if (actual != expected) begin
                failures++;
                if (failures <= 10)
                    $display("mismatch at %t: DATA %0d, expected %0d", $time, actual, expected);
            end

            // after a reset the first word marked must be the first whole one
            if (window < TAPS) begin
                failures++;
                $display("valid at %t on a partial word of %0d samples", $time, window);
            end else if (first_word_due) begin
                first_word_due = 1'b0;
                first_words++;
                if (window >= TAPS + 64) begin
                    failures++;
                    $display("valid first at %t after reset, %0d samples in, a whole word late",
                             $time, window);
                end
            end
        end

        if (!rst_n) begin
            samples.delete();
            counted_samples = 0;
        end
        if (rst_n && edges_since_release >= 2) begin
            if (counted_samples == 0) begin
                releases++;
                first_word_due = 1'b1;
            end
            samples.push_back(din ? 1 : -1);
            counted_samples++;
        end else begin
            samples.push_back(0);
        end
    end

    // stimulus, one bit a cycle, changing after the rising edge as level_down does
    task automatic send(input logic bit_value);
        @(posedge clk);
        #(DIN_DELAY) din = bit_value;
    endtask

    task automatic send_random(input int count, inout logic [30:0] lfsr);
        repeat (count) begin
            lfsr = {lfsr[29:0], lfsr[30] ^ lfsr[27]};
            send(lfsr[0]);
        end
    endtask

    // first-order modulator, for streams the bench makes itself
    task automatic send_modulated(input int count, input real level, input real amplitude, input real cycles);
        real state = 0.0;
        real feedback = 0.0;
        real x;
        for (int n = 0; n < count; n++) begin
            x = level + amplitude * $sin(2.0 * 3.141592653589793 * cycles * n / count);
            state += x - feedback;
            feedback = (state >= 0.0) ? 1.0 : -1.0;
            send(state >= 0.0);
        end
    endtask

    // modulator model, vin held over each conversion
    task automatic send_model(input int count, input real level, input real amplitude, input real cycles);
        for (int n = 0; n < count; n++) begin
            vin = level + amplitude * $sin(2.0 * 3.141592653589793 * cycles * n / count);
            @(posedge clk);
            #(DIN_DELAY) din = model_dout;
        end
    endtask

    initial begin
        logic [30:0] lfsr;
        $timeformat(-9, 0, " ns", 0);
        lfsr = 31'h2545_f491;

        // reset released between edges
        repeat (3) @(posedge clk);
        #(PERIOD * 0.3) rst_n = 1'b1;

        send_random(64 * 40, lfsr);

        // full scale both ways, long enough for whole windows at any phase
        repeat (320) send(1'b1);
        repeat (320) send(1'b0);
        send_random(64 * 8, lfsr);

        send_modulated(64 * 40, 0.25, 0.0, 0.0);
        send_modulated(64 * 40, -0.6, 0.0, 0.0);
        send_modulated(64 * 128, 0.0, 0.5, 3.0);

        // model at a quarter of full scale, then -6 dBFS at 11.3 kHz
        send_model(64 * 32, 0.25, 0.0, 0.0);
        send_model(64 * 256, 0.0, 0.5, 37.0);

        // reset again mid-stream
        @(posedge clk);
        #(PERIOD * 0.6) rst_n = 1'b0;
        repeat (5) @(posedge clk);
        #(PERIOD * 0.1) rst_n = 1'b1;
        send_random(64 * 20, lfsr);

        repeat (4) @(posedge clk);

        if (words_at_max == 0 || words_at_min == 0) begin
            $display("saturation case never reached full scale (%0d words at the top, %0d at the bottom)",
                     words_at_max, words_at_min);
            failures++;
        end
        if (first_words != releases || releases != 2) begin
            $display("valid marked a first whole word after %0d of %0d releases", first_words, releases);
            failures++;
        end
        $display("words_checked = %0d", words_checked);
        $display("failures = %0d", failures);
        if (words_checked == 0) $fatal(1, "no word was checked");
        $finish;
    end

endmodule
