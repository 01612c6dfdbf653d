// Simple OTA: tanh pair, mirror pole, output conductance

`include "constants.vams"
`include "disciplines.vams"

module moivo_ota(inp, inn, out, bias, vdd, vss);
    inout inp, inn, out, bias, vdd, vss;
    electrical inp, inn, out, bias, vdd, vss;
    electrical mirror;

    parameter real n = 1.3 from (0:inf);
    parameter real ispec = 1 from (0:inf);
    parameter real va = 20 from (0:inf);
    parameter real cmirror = 50e-15 from [0:inf);
    parameter real ioffset = 0;
    parameter real rsense = 100e3 from (0:inf);

    real itail, gm, idiff, imirror, tau, vmid;

    analog begin
        // tail current, taken from the bias pin
        I(bias, vss) <+ V(bias, vss)/rsense;
        itail = max(V(bias, vss), 0)/rsense;

        // pair, weak to moderate inversion
        // gm falls below I/(2 n UT) as each side's inversion coefficient (itail/2)/ispec grows, and
        // the tanh keeps the pair's current limit at itail.
        gm = itail/(2*n*$vt)*2/(1 + sqrt(1 + 2*itail/ispec));
        idiff = itail*tanh(V(inp, inn)*gm/max(itail, 1e-18));

        // The mirror half reaches the output through the pole of the diode node. Its state is
        // held as a voltage of idiff times rsense to stay well above the simulator's tolerances.
        tau = cmirror*n*$vt/max(itail/2, 1e-15);
        I(mirror, vss) <+ (V(mirror, vss) + tau*ddt(V(mirror, vss)))/rsense - idiff;
        imirror = V(mirror, vss)/rsense;

        // output, with the current that it and the leakage of its node give at zero input
        // The offset only flows while the tail is on, because it was taken with this OTA working.
        vmid = (V(vdd) + V(vss))/2;
        I(out, vss) <+ -(idiff + imirror)/2 + itail/(2*va)*(V(out) - vmid)
                       - ioffset*itail/(itail + 1e-12);
    end
endmodule
