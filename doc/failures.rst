Design failures
===============

Each entry is a failure met while designing BITRA, with its cause and the fix
that went in. Figures are from the schematic at the typical corner unless an
entry says otherwise.

Shared trim lines made a second RF path
---------------------------------------
The first search through the real trim drivers put every code's centre near
31 GHz instead of 40 GHz, with a notch at 44 GHz. With ideal gate sources the
same netlist was centred at 40 GHz. Both banks hang on the same four trim lines,
and an sg13g2_buf_4 output is a few hundred ohm at 40 GHz, so the switch gates
coupled the source port to the load port through the lines. Each bank now feeds
its gates through its own 2 kohm rppd with a 0.6 pF cap_cmim to vss, which
holds the gates at AC ground and keeps RF off the lines.

Floating gates changed the off-state bank
-----------------------------------------
A first fix with 10 kohm gate resistors alone left the gates floating at RF.
The gate-drain and gate-source capacitances of every open switch then bridged
its branch, the bank coupled far more strongly than sized, and the response
split into two peaks at 32 and 46 GHz. The decoupling capacitor described above
fixed it.

Pick ran to the strongly coupled codes
--------------------------------------
With Cpf = 10 fF, 8 fF units and about 400 ohm ports, the chain's peak S21 rose
by about 2.5 dB per GHz of centre shift (13.5 dB at code 0, 22.5 dB at
code 15), and the code with the largest S21 at 40 GHz was centred 0.8 to
1.2 GHz below 40 GHz, four codes away from the code nearest 40 GHz. This is
finding 1 of the design review. Raising the fixed part of Cp to about 47 fF
runs the banks near coupling saturation: the peak S21 now changes by about
0.3 dB over the whole code range, and the pick lands next to the nearest code.

Output tank tilt alone did not move the pick
--------------------------------------------
Retuning Ld2 from 250 pH down to 140 pH moved the chain centres by less than
0.1 GHz, because the 50 ohm load, tapped through the output capacitor, leaves
the stage 2 tank with a loaded Q near 2. The tilt lever only works with the
banks near saturation, as above.

Switch junctions on the resonator ports
---------------------------------------
The first bank put each switch between a unit capacitor and the resonator port.
From one sg13_lv_nmos at 40 GHz (about 0.8 fF/um per node off, 830 ohm um on
at 1.08 V), a branch with a Q of 10 puts about 1.75 units of junction
capacitance straight on the port, about 80 fF for the whole bank. This is
finding 4. Each branch now has a unit group on both sides of its switch, so an
open branch loads a port with less than one unit.
