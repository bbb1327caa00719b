// Drives the model with a DC level plus a sine and writes, for every cycle,
// the decision and both integrator states after it.

module model_tb;

    localparam real VCM = 1.65;

    logic clk = 1'b0;
    real vin = 0.0;
    logic [4:0] trim = 5'd0;
    logic chop = 1'b0;
    logic pd = 1'b0;
    logic dout;

    ragsum_model dut (.clk(clk), .vinp(VCM + vin / 2.0), .vinn(VCM - vin / 2.0), .trim(trim), .chop(chop),
                      .pd(pd), .dout(dout));

    int cycles = 65536;
    int code = 0;
    int chopping = 0;
    int toggle = -1;
    int pd_start = -1;
    int pd_cycles = 0;
    real level = 0.0;
    real amplitude = 0.0;
    real frequency = 0.0;
    real sample_rate = 5.0e6;
    string record = "record.txt";
    int fd;

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("level=%f", level));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("chop=%d", chopping));
        void'($value$plusargs("toggle=%d", toggle));
        void'($value$plusargs("pd_start=%d", pd_start));
        void'($value$plusargs("pd_cycles=%d", pd_cycles));
        void'($value$plusargs("record=%s", record));
        if (code < -16 || code > 15) $fatal(1, "trim code %0d outside -16..15", code);
        trim = 5'(code);
        chop = (chopping != 0);
        fd = $fopen(record, "w");
        if (fd == 0) $fatal(1, "cannot open %s", record);
        $fwrite(fd, "# decision v1 v2\n");
        $fwrite(fd, "start %0.12e %0.12e\n", dut.v1, dut.v2);
        for (int n = 0; n < cycles; n++) begin
            vin = level + amplitude * $sin(6.283185307179586 * frequency * n / sample_rate);
            // CHOP changes in the middle of a cycle, as a pin would
            if (n == toggle) chop = ~chop;
            pd = (n >= pd_start && n < pd_start + pd_cycles);
            #5 clk = 1'b1;
            #5 clk = 1'b0;
            $fwrite(fd, "%0d %0.12e %0.12e\n", dout, dut.v1, dut.v2);
        end
        $fclose(fd);
        $finish;
    end

endmodule
