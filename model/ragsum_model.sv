// Real-number model of the Ragsum modulator, one conversion a rising clock edge.
//
// Each integrator follows the charge transfer of its switched capacitors
//
//     v1[n] = leak1 v1[n-1] + settle1(a1 vin - b1 vref D[n] - g v2[n-1])
//     v2[n] = leak2 v2[n-1] + settle2(a2 v1[n-1] - b2 vref D[n])
//
// with D[n] = sign(v2[n-1] + comparator offset). The leak is 1 - (a + b) / A(v),
// where the OTA gain A falls with the output as A0 (1 - curve v^2). The settling
// of a step is single-pole with time constant tau after slewing at slew, over
// the integration time, and the output is clipped at the OTA's swing. Noise
// is added to each step as a seeded Gaussian of the fitted rms.

module ragsum_model (
    input  logic clk,
    input  real  vin,
    output logic dout
);

    // charge transfer
    real a1 = 0.3705;
    real b1 = 0.3705;
    real g = 0.0020;
    real a2 = 0.40;
    real b2 = 0.30;
    real offset1 = 0.0;
    real offset2 = 0.0;
    real vref = 1.0;

    // first ota
    real gain1 = 4000.0;
    real curve1 = 0.5;
    real tau1 = 8.0e-9;
    real slew1 = 100.0e6;
    real swing1 = 2.0;

    // second ota
    real gain2 = 3000.0;
    real curve2 = 0.5;
    real tau2 = 8.0e-9;
    real slew2 = 60.0e6;
    real swing2 = 2.0;

    // step noise rms at each integrator output, comparator
    real noise1 = 60.0e-6;
    real noise2 = 100.0e-6;
    real comparator_offset = 0.0;
    real integration_time = 92.0e-9;
    longint unsigned seed = 64'd1;

    real v1;
    real v2;
    longint unsigned state;

    initial begin
        void'($value$plusargs("a1=%f", a1));
        void'($value$plusargs("b1=%f", b1));
        void'($value$plusargs("g=%f", g));
        void'($value$plusargs("a2=%f", a2));
        void'($value$plusargs("b2=%f", b2));
        void'($value$plusargs("offset1=%f", offset1));
        void'($value$plusargs("offset2=%f", offset2));
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("gain1=%f", gain1));
        void'($value$plusargs("curve1=%f", curve1));
        void'($value$plusargs("tau1=%f", tau1));
        void'($value$plusargs("slew1=%f", slew1));
        void'($value$plusargs("swing1=%f", swing1));
        void'($value$plusargs("gain2=%f", gain2));
        void'($value$plusargs("curve2=%f", curve2));
        void'($value$plusargs("tau2=%f", tau2));
        void'($value$plusargs("slew2=%f", slew2));
        void'($value$plusargs("swing2=%f", swing2));
        void'($value$plusargs("noise1=%f", noise1));
        void'($value$plusargs("noise2=%f", noise2));
        void'($value$plusargs("comparator_offset=%f", comparator_offset));
        void'($value$plusargs("integration_time=%f", integration_time));
        void'($value$plusargs("seed=%d", seed));
        // xorshift never leaves zero
        state = (seed == 0) ? 64'h9e3779b97f4a7c15 : seed;
        v1 = 0.0;
        v2 = 0.0;
        dout = 1'b0;
    end

    function automatic real clip(real v, real limit);
        return (v > limit) ? limit : ((v < -limit) ? -limit : v);
    endfunction

    function automatic real gain(real a0, real curve, real v);
        real a;
        a = a0 * (1.0 - curve * v * v);
        return (a < 1.0) ? 1.0 : a;
    endfunction

    // single pole after slewing, for the part of the step reached in time
    function automatic real settle(real step, real tau, real slew, real time_available);
        real size, direction, slewing;
        size = (step < 0.0) ? -step : step;
        direction = (step < 0.0) ? -1.0 : 1.0;
        if (size <= slew * tau)
            return step * (1.0 - $exp(-time_available / tau));
        slewing = size / slew - tau;
        if (slewing >= time_available)
            return direction * slew * time_available;
        return direction * (size - slew * tau * $exp(-(time_available - slewing) / tau));
    endfunction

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

    always @(posedge clk) begin
        real decision, step1, step2, next1, next2;
        decision = (v2 + comparator_offset >= 0.0) ? 1.0 : -1.0;
        step1 = a1 * vin - b1 * vref * decision - g * v2 + offset1 + noise1 * gaussian();
        step2 = a2 * v1 - b2 * vref * decision + offset2 + noise2 * gaussian();
        next1 = v1 * (1.0 - (a1 + b1) / gain(gain1, curve1, v1)) + settle(step1, tau1, slew1, integration_time);
        next2 = v2 * (1.0 - (a2 + b2) / gain(gain2, curve2, v2)) + settle(step2, tau2, slew2, integration_time);
        v1 <= clip(next1, swing1);
        v2 <= clip(next2, swing2);
        dout <= (decision > 0.0);
    end

endmodule
