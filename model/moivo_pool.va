// Pool adder: two simple OTAs on one output, OUT = V1 - V2 + V3 with OUT fed back to A

`include "constants.vams"
`include "disciplines.vams"

module moivo_pool(v1, v2, v3, out, bias, vdd, vss);
    inout v1, v2, v3, out, bias, vdd, vss;
    electrical v1, v2, v3, out, bias, vdd, vss;
    electrical mirror;

    parameter real ratio = 9 from (0:inf);
    parameter real na = 1.3 from (0:inf);
    parameter real nb = 1.3 from (0:inf);
    parameter real va = 20 from (0:inf);
    parameter real cmirror = 50e-15 from [0:inf);
    parameter real cin = 0 from [0:inf);
    parameter real cout = 0 from [0:inf);
    parameter real rsense = 100e3 from (0:inf);

    real itail, isum, tau, vmid;

    analog begin
        // each OTA's tail is a copy of the bias pin current
        I(bias, vss) <+ V(bias, vss)/rsense;
        itail = ratio*max(V(bias, vss), 0)/rsense;

        // follower half A and subtractor half B
        // The gain error is what their transconductances leave against the output conductance:
        // gain of V1 = gma/(gma + go), gain of V3 - V2 = gmb/(gma + go), output resistance 1/(gma + go).
        isum = itail*tanh(V(v1, out)/(2*na*$vt)) + itail*tanh(V(v3, v2)/(2*nb*$vt));

        // mirror pole, shared by both halves
        tau = cmirror*na*$vt/max(itail/2, 1e-15);
        I(mirror, vss) <+ (V(mirror, vss) + tau*ddt(V(mirror, vss)))/rsense - isum;

        vmid = (V(vdd) + V(vss))/2;
        I(out, vss) <+ -(isum + V(mirror, vss)/rsense)/2 + itail/va*(V(out) - vmid);

        // input and output capacitance
        I(v1, vss) <+ cin*ddt(V(v1, vss));
        I(v2, vss) <+ cin*ddt(V(v2, vss));
        I(v3, vss) <+ cin*ddt(V(v3, vss));
        I(out, vss) <+ cout*ddt(V(out, vss));
    end
endmodule
