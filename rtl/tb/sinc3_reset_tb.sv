`timescale 1ns / 1ps

module sinc3_reset_tb;

    localparam real PERIOD = 200.0;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic din = 1'bx;
    logic [18:0] data;
    logic valid;

    sinc3_decimator dut (
        .CLK(clk),
        .RST_N(rst_n),
        .DIN(din),
        .DATA(data),
        .VALID(valid)
    );

    bit checking = 1'b0;
    bit running = 1'b1;
    int unknown_outputs = 0;
    int words = 0;
    int seed = 7;

    // every output bit, just after each clock edge once reset is asserted
    always @(clk) begin
        #1;
        if (checking) begin
            foreach (data[i]) if ($isunknown(data[i])) unknown_outputs++;
            if ($isunknown(valid)) unknown_outputs++;
            if (valid === 1'b1 && clk === 1'b0) words++;
        end
    end

    initial begin
        // unknown inputs, then random ones with a toggling clock
        #(PERIOD * 2);
        repeat (20) begin
            clk = $random(seed);
            rst_n = $random(seed);
            din = $random(seed);
            #(PERIOD * 0.37);
        end

        // reset with DIN unknown and the clock running
        din = 1'bx;
        clk = 1'b0;
        rst_n = 1'b0;
        checking = 1'b1;
        fork
            while (running) #(PERIOD / 2) clk = ~clk;
            begin
                repeat (4) @(posedge clk);
                #(PERIOD * 0.3) rst_n = 1'b1;

                // DIN stays unknown until the synchroniser lets go
                repeat (2) @(posedge clk);
                repeat (64 * 11) begin
                    #20 din = $random(seed);
                    @(posedge clk);
                end
                running = 1'b0;
            end
        join

        $display("words = %0d", words);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (words < 7) $fatal(1, "too few words after reset");
        $finish;
    end

endmodule
