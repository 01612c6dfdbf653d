// Bias DAC: the tail current that each OTA receives at each code

`include "constants.vams"
`include "disciplines.vams"

module moivo_dac(ibias, icgm, int1a, int2a, int1b, int2b, qtail, negtail, pool_hp, pool_ap, pool_bs,
                 range, f0, f1, f2, q0, q1, q2, pd, vdd, vss);
    inout ibias, icgm, int1a, int2a, int1b, int2b, qtail, negtail, pool_hp, pool_ap, pool_bs;
    inout range, f0, f1, f2, q0, q1, q2, pd, vdd, vss;
    electrical ibias, icgm, int1a, int2a, int1b, int2b, qtail, negtail, pool_hp, pool_ap, pool_bs;
    electrical range, f0, f1, f2, q0, q1, q2, pd, vdd, vss;

    // integrator tails over IBIAS, by F code, range A and range B
    parameter real a0 = 0.05, a1 = 0.1, a2 = 0.15, a3 = 0.2, a4 = 0.25, a5 = 0.3, a6 = 0.35, a7 = 0.4;
    parameter real b0 = 0.5, b1 = 1.0, b2 = 1.5, b3 = 2.0, b4 = 2.5, b5 = 3.0, b6 = 3.5, b7 = 4.0;

    // Q OTA tail over the constant-gm current, by Q code
    parameter real q0r = 4, q1r = 8, q2r = 12, q3r = 16, q4r = 20, q5r = 24, q6r = 28, q7r = 32;

    // canceller tail over the Q OTA tail, pool bias over IBIAS in each range
    parameter real neg = 0.036;
    parameter real poola = 0.1, poolb = 1.0;

    parameter real rsense = 100e3 from (0:inf);

    real half, on, onb, iref, iq, fcode, qcode, ratio, qratio, itail;

    analog begin
        half = V(vdd, vss)/2;
        on = V(pd, vss) < half;
        onb = V(range, vss) > half;
        fcode = (V(f0, vss) > half) + 2*(V(f1, vss) > half) + 4*(V(f2, vss) > half);
        qcode = (V(q0, vss) > half) + 2*(V(q1, vss) > half) + 4*(V(q2, vss) > half);

        // reference diodes: IBIAS and the constant-gm copy, each read as a current
        I(vdd, ibias) <+ V(vdd, ibias)/rsense;
        I(vdd, icgm) <+ V(vdd, icgm)/rsense;
        iref = max(V(vdd, ibias), 0)/rsense;
        iq = max(V(vdd, icgm), 0)/rsense;

        // integrators
        if (onb)
            case (fcode)
                0: ratio = b0; 1: ratio = b1; 2: ratio = b2; 3: ratio = b3;
                4: ratio = b4; 5: ratio = b5; 6: ratio = b6; default: ratio = b7;
            endcase
        else
            case (fcode)
                0: ratio = a0; 1: ratio = a1; 2: ratio = a2; 3: ratio = a3;
                4: ratio = a4; 5: ratio = a5; 6: ratio = a6; default: ratio = a7;
            endcase
        itail = on*ratio*iref;
        I(vdd, int1a) <+ (1 - onb)*itail;
        I(vdd, int2a) <+ (1 - onb)*itail;
        I(vdd, int1b) <+ onb*itail;
        I(vdd, int2b) <+ onb*itail;

        // Q OTA and the canceller on X
        case (qcode)
            0: qratio = q0r; 1: qratio = q1r; 2: qratio = q2r; 3: qratio = q3r;
            4: qratio = q4r; 5: qratio = q5r; 6: qratio = q6r; default: qratio = q7r;
        endcase
        I(vdd, qtail) <+ on*qratio*iq;
        I(vdd, negtail) <+ on*neg*qratio*iq;

        // pools, which follow RANGE alone
        I(vdd, pool_hp) <+ on*(onb ? poolb : poola)*iref;
        I(vdd, pool_ap) <+ on*(onb ? poolb : poola)*iref;
        I(vdd, pool_bs) <+ on*(onb ? poolb : poola)*iref;
    end
endmodule
