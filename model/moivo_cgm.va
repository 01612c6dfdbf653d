// Constant-gm cell: I = n UT ln K / R2 in the cell, a quarter of it at the output

`include "constants.vams"
`include "disciplines.vams"

module moivo_cgm(icgm, pd, vdd, vss);
    inout icgm, pd, vdd, vss;
    electrical icgm, pd, vdd, vss;

    parameter real n = 1.3 from (0:inf);
    parameter real k = 8 from (1:inf);
    parameter real r2 = 1e6 from (0:inf);
    parameter real copy = 0.25 from (0:inf);

    real on;

    analog begin
        on = V(pd, vss) < V(vdd, vss)/2;
        I(icgm, vss) <+ on*copy*n*$vt*ln(k)/r2;
    end
endmodule
