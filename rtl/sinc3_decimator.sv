module sinc3_decimator (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        DIN,
    output logic [18:0] DATA,
    output logic        VALID
);

    localparam int WIDTH = 20;
    localparam logic signed [WIDTH-1:0] PLUS_ONE = WIDTH'(1);
    localparam logic signed [WIDTH-1:0] MINUS_ONE = -WIDTH'(1);
    localparam logic signed [WIDTH-1:0] DATA_MAX = WIDTH'(262143);

    logic reset_meta, reset_n;
    logic din_sample;
    logic [5:0] phase;
    logic [1:0] word_count;
    logic signed [WIDTH-1:0] integ1, integ2, integ3;
    logic signed [WIDTH-1:0] comb1_delay, comb2_delay, comb3_delay;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;

    // reset synchroniser
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end

    // DIN settles about 20 ns after the rising edge and holds until the next
    // one, so it is taken on the falling edge, half a period from either
    always_ff @(negedge CLK or negedge reset_n)
        if (!reset_n)
            din_sample <= 1'b0;
        else
            din_sample <= DIN;

    // integrators, wrapping at 20 bits
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
            phase <= '0;
        end else begin
            integ1 <= integ1 + (din_sample ? PLUS_ONE : MINUS_ONE);
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
            phase <= phase + 6'd1;
        end

    // combs at the output rate
    assign comb1 = integ3 - comb1_delay;
    assign comb2 = comb1 - comb2_delay;
    assign comb3 = comb2 - comb3_delay;

    // the first three words after reset span a partly filled window, so they
    // are loaded on DATA but not marked by VALID
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
            DATA <= '0;
            VALID <= 1'b0;
            word_count <= '0;
        end else begin
            VALID <= (phase == 6'd63) && (word_count == 2'd3);
            if (phase == 6'd63) begin
                if (word_count != 2'd3)
                    word_count <= word_count + 2'd1;
                comb1_delay <= integ3;
                comb2_delay <= comb1;
                comb3_delay <= comb2;
                // only +64^3 overflows 19 bits
                DATA <= (comb3 > DATA_MAX) ? DATA_MAX[18:0] : comb3[18:0];
            end
        end

endmodule
