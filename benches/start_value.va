// BITRA bench start value: a node held at its target in the first iteration of an operating point only
//
// ngspice sets iniLim only in the iteration that opens an operating point, so
// the element pulls its node to the target there and is open in every later
// iteration, gmin step and small-signal analysis. It works as a nodeset whose
// target alter can change without a new parse.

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
