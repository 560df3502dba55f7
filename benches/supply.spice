* BITRA bench supply: vdd through the pin's inductance, iref from the chip's PMOS source
* No decoupling sits outside the macro, so the pin's inductance is all the grid it sees.
.include reference.spice
.param lpin=100p
vsupply supply 0 {vdd}
lsupply supply vdd {lpin}
iset set 0 100u
xreference iref set supply supply bitra_reference
