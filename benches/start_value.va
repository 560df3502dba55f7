// BITRA bench start value: a node held at its target in the first iteration of an operating point only
//
// ngspice sets the simulator parameter iniLim in the junction-initialising
// iteration that opens every operating point and clears it in the iterations
// after, in every gmin step after the first and in small-signal analyses. The
// element therefore works as a nodeset whose target alter can change between
// analyses, and it stamps nothing into a converged point or an AC matrix.

`include "disciplines.vams"

module start_value(p);
    inout p;
    electrical p;
    (* type="instance" *) parameter real target = 0.0;
    parameter real g = 1e6 from (0:inf);

    analog begin
        I(p) <+ g * $simparam("iniLim", 0.0) * (V(p) - target);
    end
endmodule
