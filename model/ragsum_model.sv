// Real-number model of the Ragsum macro at its pins, one conversion a rising
// CLK edge. VINP and VINN are the pin voltages, TRIM the two's complement
// trim code and CHOP the chopper mode, sampled at each edge as the clock
// generator samples it at the end of phase 1. With PD high the clock is
// stopped, DOUT is low and both states are held, as the integrating
// capacitors hold their charge while leakage is small.

module ragsum_model (
    input  logic       clk,
    input  real        vinp,
    input  real        vinn,
    input  logic [4:0] trim,
    input  logic       chop,
    input  logic       pd,
    output logic       dout
);

    longint unsigned seed = 64'd1;
    longint unsigned state;

    real v1, v2, n1, n2;
    real next1, next2, decided;
    logic crossed, crossing;
    int code;

    assign code = int'($signed(trim));

    // the chopper changes state every cycle while CHOP is high and rests straight
    assign crossing = chop & ~crossed;

    ragsum_integrators loop (
        .v1(v1), .v2(v2), .vin(vinp - vinn), .decision(decided),
        .chopping(chop), .crossed(crossing), .flipped(crossing != crossed), .code(code),
        .n1(n1), .n2(n2),
        .next1(next1), .next2(next2), .decided(decided)
    );

    function real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 7);
        state = state ^ (state << 17);
        return ($itor(state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // box-muller
    function real gaussian();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    initial begin
        void'($value$plusargs("seed=%d", seed));
        // xorshift never leaves zero
        state = (seed == 0) ? 64'h9e3779b97f4a7c15 : seed;
        v1 = 0.0;
        v2 = 0.0;
        crossed = 1'b0;
        dout = 1'b0;
        n1 = gaussian();
        n2 = gaussian();
    end

    always @(posedge clk) begin
        if (pd) begin
            dout <= 1'b0;
        end else begin
            v1 <= next1;
            v2 <= next2;
            crossed <= crossing;
            dout <= (decided > 0.0);
            n1 <= gaussian();
            n2 <= gaussian();
        end
    end

endmodule
