// One conversion cycle of both integrators, from the states of the cycle
// before:
//
//     D      = sign(v2 - comparator_offset)
//     next1  = leak1(v1) v1 + settle1(a1 vin - b1 vref D - g v2 + e1 + noise1 n1)
//     next2  = leak2(v2) v2 + settle2(a2 v1 - b2 vref D + offset2 + noise2 n2)
//
// leak(v) = 1 - (a + b) / A(v), with the OTA gain A(v) = A0 (1 - curve v^2)
// for |v| up to the range the curve was fitted over and held at its value
// there beyond it.
// The first integrator's own offset e1 is offset1 + trim1 code. With the
// chopper running, the part of it inside the chopper changes sign with the
// chopper state c (+1 straight, -1 crossed):
//
//     e1 = chop_offset1 + c (chop_ripple1 + chop_trim1 code)
//
// where the alternating part also holds the jump of the held output at each
// change of c. The core outputs reverse at each change, and any of the
// integration time that the reversal takes is reversal1. Each step settles single-pole with time constant tau
// after slewing at slew, and each output is clipped at its OTA's linear
// output range, swing. n1
// and n2 are unit Gaussian draws; chopping removes most of ota1's flicker,
// so its step noise is noise1_chop.

module ragsum_integrators (
    input  real  v1,
    input  real  v2,
    input  real  vin,
    input  real  decision,
    input  logic chopping,
    input  logic crossed,
    input  logic flipped,
    input  int   code,
    input  real  n1,
    input  real  n2,
    output real  next1,
    output real  next2,
    output real  decided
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
    real trim1 = 0.0;

    // first ota
    real gain1 = 4000.0;
    real curve1 = 0.5;
    real tau1 = 8.0e-9;
    real slew1 = 100.0e6;
    real swing1 = 2.0;
    real range1 = 0.8;

    // second ota
    real gain2 = 3000.0;
    real curve2 = 0.5;
    real tau2 = 8.0e-9;
    real slew2 = 60.0e6;
    real swing2 = 2.0;
    real range2 = 0.8;

    // chopped first ota
    real chop_offset1 = 0.0;
    real chop_ripple1 = 0.0;
    real chop_trim1 = 0.0;
    real reversal1 = 0.0;

    // step noise rms at each integrator output, comparator
    real noise1 = 60.0e-6;
    real noise1_chop = 60.0e-6;
    real noise2 = 100.0e-6;
    real comparator_offset = 0.0;
    real integration_time = 92.0e-9;

    initial begin
        void'($value$plusargs("a1=%f", a1));
        void'($value$plusargs("b1=%f", b1));
        void'($value$plusargs("g=%f", g));
        void'($value$plusargs("a2=%f", a2));
        void'($value$plusargs("b2=%f", b2));
        void'($value$plusargs("offset1=%f", offset1));
        void'($value$plusargs("offset2=%f", offset2));
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("trim1=%f", trim1));
        void'($value$plusargs("gain1=%f", gain1));
        void'($value$plusargs("curve1=%f", curve1));
        void'($value$plusargs("tau1=%f", tau1));
        void'($value$plusargs("slew1=%f", slew1));
        void'($value$plusargs("swing1=%f", swing1));
        void'($value$plusargs("range1=%f", range1));
        void'($value$plusargs("gain2=%f", gain2));
        void'($value$plusargs("curve2=%f", curve2));
        void'($value$plusargs("tau2=%f", tau2));
        void'($value$plusargs("slew2=%f", slew2));
        void'($value$plusargs("swing2=%f", swing2));
        void'($value$plusargs("range2=%f", range2));
        void'($value$plusargs("chop_offset1=%f", chop_offset1));
        void'($value$plusargs("chop_ripple1=%f", chop_ripple1));
        void'($value$plusargs("chop_trim1=%f", chop_trim1));
        void'($value$plusargs("reversal1=%f", reversal1));
        void'($value$plusargs("noise1=%f", noise1));
        void'($value$plusargs("noise1_chop=%f", noise1_chop));
        void'($value$plusargs("noise2=%f", noise2));
        void'($value$plusargs("comparator_offset=%f", comparator_offset));
        void'($value$plusargs("integration_time=%f", integration_time));
    end

    function automatic real clip(real v, real limit);
        return (v > limit) ? limit : ((v < -limit) ? -limit : v);
    endfunction

    // outside the fitted range the curve would fall to the floor of 1,
    // where the leak folds a clipped output back, so the gain is held
    function automatic real gain(real a0, real curve, real v, real range);
        real a, held;
        held = clip(v, range);
        a = a0 * (1.0 - curve * held * held);
        return (a < 1.0) ? 1.0 : a;
    endfunction

    // single pole after slewing, for the part of the step reached in time
    function automatic real settle(real step, real tau, real slew, real time_available);
        real size, direction, slewing;
        size = (step < 0.0) ? -step : step;
        direction = (step < 0.0) ? -1.0 : 1.0;
        if (time_available <= 0.0)
            return 0.0;
        if (size <= slew * tau)
            return step * (1.0 - $exp(-time_available / tau));
        slewing = size / slew - tau;
        if (slewing >= time_available)
            return direction * slew * time_available;
        return direction * (size - slew * tau * $exp(-(time_available - slewing) / tau));
    endfunction

    // offset of the first integrator, inside the chopper or not
    function automatic real error1();
        real sign;
        sign = crossed ? -1.0 : 1.0;
        if (chopping)
            return chop_offset1 + sign * (chop_ripple1 + chop_trim1 * code) + noise1_chop * n1;
        return offset1 + trim1 * code + noise1 * n1;
    endfunction

    real step1, step2, time1;

    assign decided = (v2 - comparator_offset >= 0.0) ? 1.0 : -1.0;
    assign time1 = flipped ? integration_time - reversal1 : integration_time;
    assign step1 = a1 * vin - b1 * vref * decision - g * v2 + error1();
    assign step2 = a2 * v1 - b2 * vref * decision + offset2 + noise2 * n2;
    assign next1 = clip(v1 * (1.0 - (a1 + b1) / gain(gain1, curve1, v1, range1)) + settle(step1, tau1, slew1, time1), swing1);
    assign next2 = clip(v2 * (1.0 - (a2 + b2) / gain(gain2, curve2, v2, range2)) + settle(step2, tau2, slew2, integration_time),
                        swing2);

endmodule
