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

Sizing model missed the switch layout
-------------------------------------
derive.tcl first took one per-um value for each switch node from a single
40 um, four-finger device. Its centres then came out up to 0.45 GHz below the
chain in ngspice, further at the higher codes. A one-finger switch has about
50 % more junction capacitance per um than an eight-finger one, and the source
of an even-finger device carries more junction than its drain, so the
resonator side of each branch was underestimated. benches/ports.tcl now runs
each of the four bank geometries from both ends, and derive.tcl uses that pi
model per bit.

Gate decoupling did not scale with the switch
---------------------------------------------
With a fixed 0.6 pF gate capacitor, the gate of the 137 um MSB switch was no
longer at AC ground, and the chain sat 0.24 GHz above the sizing at code 15.
The gate capacitor is now 10 fF per um of switch width, about ten times the
gate's own capacitance, so the per-um switch values hold at any unit width.

Not enough range for the cap corners
------------------------------------
The first saturated bank (C2 = 42.5 fF, 11 fF units) covered only 3.0 GHz,
while the cap corners move the centres by -1.2 GHz (wcs) and +1.4 GHz (bcs).
At bcs no code from 1 to 14 reached 40 GHz. With C2 = 65 fF, L1 = 117 pH and
19 fF units the range is 3.4 GHz, and code 8 is centred at 39.8 GHz to share
the asymmetric shift between the two corners. The margin is still thin: the
picked code leads its neighbour by 0.004 dB at bcs in derive.tcl.

Range used up by the corners
----------------------------
With port tables at every corner instead of typical ones, the first design
(Cpf = 95 fF, 19 fF units) spanned only 3.4 GHz, while code 8 moved by
3.35 GHz over the corners. fast_cold picked end code 15 and slow_hot had one
code above 40 GHz. This is finding 11. derive.tcl now asks for a span of at
least 1.25 times the mid-code spread plus the extraction allowance, and for
the pick within codes 2 to 13 at every corner, schematic and extracted.

Wider range pulled the pick off the centred code
------------------------------------------------
A smaller fixed Cp gives the range (4.4 to 6 GHz for Cpf of 18 to 30 fF),
but the banks then leave saturation. The 40 GHz gain rose with the code and
the detector's pick sat two to four codes above the code centred on 40 GHz.
No choice of C2, L1/L2 or Cpf alone held both the span and the pick. Ld1 was
cut from 203 pH to 120 pH, which tunes the stage 1 tank well above the band.
Its rising gain lifts every code's chain centre, so the code centred on 40 GHz
is again the one that the detector picks, with Cpf = 43 fF and a span of 5.2
to 5.5 GHz. The chain's S21 rose as well (26.7 dB at typical, 21.3 dB at
slow_hot), because the less saturated bank loses less.

Upper bank bits heavier than binary
-----------------------------------
With one unit size for every bit, the steps where bits 1, 2 and 3 switch on
were 0.46 to 0.48 GHz against a mean of 0.34 GHz. The wider switches of the
upper bits have less junction capacitance per um, so their branches add more
than their binary share. Bits 1 and 2 now use units of 0.88 and the MSB 0.85
of bit 0's, and every step lies between 0.25 and 0.47 GHz at every corner.

Detector reading still moving in the read window
------------------------------------------------
At typical the reading fell by about 7 uV/ns through the window (finding 10).
Scratch runs with self-heating switched off on the detector's HBTs removed
almost all of it. Two transients were left from the 15 ns wait between the
write and the tone: the follower, replica and sinks warming up after det_en
rises (an electrothermal time constant of about 11 ns at every corner), and
the MSB gate discharging through its 2 kohm feed after the code change (3 to
4.7 ns), which differs between codes. The tone now starts 60 ns after the
write, the detector's settling time in the trim procedure. Each lead then
moves by less than 1 uV over the window and against a run extended by 22 ns.
The tone's own heating still moves each reading by about 0.1 %, which
scales with the reading and cancels in the leads.

Extracted wiring moved every passband down by 2.5 GHz
-----------------------------------------------------
The first drawn core put 31 to 36 fF of wiring on c2, b, p1 and p2 against
the 4 to 6 fF of the estimate, and code 8 peaked at 37.75 GHz instead of
40.25 GHz. The filter was redrawn with short p1 and p2 straps on the top
metals, merged unit plates, and the trim and vss lines kept out from under
the resonator (p1 went from 36 to 19 fF in all). The rest is read back into
derive.tcl from the extraction (tests/cases/derive/wire_loads.txt, written by
scripts/wire_loads.tcl), the banks' inner nodes and the couplings across each
switch included. With that, derive.tcl's centres came within 0.10 to 0.36 GHz
of the extracted core at typical, and the filter and the stage 1 tank
(Ld1 = 95 pH) were sized again for the extracted core.

C1 landed on C2 at a smaller bank size
--------------------------------------
After the resize, LVS found m1, m2 and vss shorted. C1 was placed at a fixed
height above the lower bus while C2 hung from the upper bus, so with a
smaller bank C1's vss plate overlapped C2's m1 plate. Both are now placed
from their own sizes, and the filter is drawn clean at 0.8 and 1.3 times the
sizes on scratch copies.

Two drops of one gate net too close at a new size
-------------------------------------------------
At the final switch width the gate line of one bank bit and the drop to its
gate capacitor came within 0.03 um on metal2 (rule M2.b). When the two drops
are closer than the spacing rule allows, the bank now joins them on metal2.

Controller core too small for the stock power grid
--------------------------------------------------
The first flow run sized the core from a utilisation of 35 %, which gave a
50.4 um square core, and the power grid step stopped with PDN-0185. The stock
grid of ihp-sg13g2 places its TopMetal1 and TopMetal2 straps 13.6 um in from
the core edge with the VDD and VSS straps 37.8 um apart, so it needs 53.6 um
of core in each direction. A second run with a fixed core of 57 um failed the
same way on TopMetal2, because the rows snap to the 3.78 um row pitch and
only 14 rows (52.92 um) fitted. The core now spans exactly 15 rows (56.7 um)
with its corners on the row pitch, in a 94.5 um die, at 30 % utilisation.

The resolution run did not halve the step
-----------------------------------------
The tester ran the picked code again on a breakpoint grid of half the
spacing (0.25 ps against 0.5 ps) and reported a resolution of 0.03 uV. At
reltol 1e-5 the truncation error had already held the window's step near
0.15 ps, so both runs stepped alike and the check measured almost nothing.
Run again at an eighth of the tolerance, which does halve the step, the pick's
reading at fast_cold moved by 78 uV and its lead over code 12 by 63 uV,
against the tenth of the tie band (10 uV) that the bench must resolve. The
cause is the integration itself. Gear damps the tone, and every second-order
rule warps the frequency scale by about (omega h)^2 / 12, which at a 0.15 ps
step moves the effective tone by several MHz. A lead falls by about 3.5 mV
per GHz of tone, so it moves by tens of uV, differently for each code. The
tester now uses the trapezoidal rule at reltol 7e-7 (a step near 0.09 ps), and
the pick and its nearer neighbour are run again at half the step, with the
change in their lead taken as the resolution. At fast_cold the lead then
moves by about 6 uV. The leads over the neighbours settle within 1 uV by
1.5 ns after the tone starts, so the window was cut from 8 ns to 2.5 ns,
read over its last 40 periods, and the write is stepped at up to 50 ps. A
tester run takes about 720 s of CPU on its own and about 900 s in CI, down
from 1435 s.

Model tank branch replaced its node's shunt
-------------------------------------------
The first model ran 4.2 dB below the transistors at typical, while a plain
SPICE netlist built from the same element values came within 0.34 dB. In the
Verilog-A the tank inductor was a named branch from c2 to ground, and the
node's shunt conductance and capacitance were contributed to the unnamed
branch from c2 to ground. OpenVAF takes both as the one branch, so the
inductor's voltage contribution replaced the shunt. Each tank now returns to
ground through its own node, and the model matches its SPICE equivalent.

Bank as series R-C went unstable
--------------------------------
Read as a series R-C, the bank's fixed part at typical came out as 42 fF in
series with -0.64 ohm. The open branches are tees of unit capacitors with
lossy middle nodes, and a tee's through admittance has a negative real part,
while its loss sits in the node shunts. A negative series resistance in a
series branch gives the transient a pole in the right half plane. The model
now takes every bank part as a conductance in parallel with its capacitance,
which is exact at the centre and has no inner node.

Routes moved every centre by 1.5 GHz
------------------------------------
With the drawn routes counted (every RF route as a series L and R inserted
into the extracted netlist), the mid-code centre at typ fell from 41.34 to
39.83 GHz on the redrawn core, and from 39.90 to 38.35 GHz before the
filter was sized again. derive.tcl then rejected the design: the slow corners
picked below code 2, fast_cold above 13, and the codes spanned 4.2 GHz where
4.25 GHz was needed. The extracted centres, with the routes, lay 0.07 GHz
below to 0.34 GHz above derive.tcl's over the codes at the four corners, so
the allowance became an offset of 0.14 GHz with 0.25 GHz either side, and C2
went from 65 to 75 fF, which widens the range at the same centre. The design
was then accepted, and the search picks codes 2 to 13 at every corner.

Cascode output went negative above 100 GHz
------------------------------------------
With the routes in the sparam bench, Rollett K fell to -18000 at typ and
-1500 at fast_cold. abs(S22) rose to 1.02 near 110 GHz, and 0.985 even with no
route at all, so any inductance in the stage 2 bases tipped it. Removing the
routes one net at a time showed the cause in Q3's base line and Q4's base
return. A base stopper in series with Q4's decoupling damps the collector
through its base: 40 ohm left fast_cold at 1.011, and 100 ohm gives 0.889
there with no change of the gain at 40 GHz. The sparam bench then holds K
above 56 at every corner.
Q4's decoupling now sits behind a 100 ohm rppd (w 2 um, l 0.5 um).

vss reached through the substrate alone
---------------------------------------
signoff's LVS refused two devices that reached the rest of vss only through
the substrate: a bank's bias rhigh, because the new vss rail above the blocks
met the one below only through the substrate, and stage 2's emitter
resistor, whose vss end went to a plane with a tap only. A TopMetal2 strap
joins the two vss rails at the left end, and the resistor's vss end runs on
Metal2 to the block's vss pad.

A pin's escape landed in the next block
---------------------------------------
When the gaps between the blocks went from 20 to 3 um, LVS found vb1 shorted
to vss. The filter's vss pin left its block 5 um outwards before climbing to
TopMetal1, so its via stack landed on stage 1's base return capacitor. The
escape now climbs in the middle of the gap.

Ground planes and lines against the metal rules
-----------------------------------------------
The first Metal1 planes were wider than 30 um each way and failed the slit
rule (Slt.c.M1), so a plane that large is drawn as strips at most 20 um tall.
Lines that met a narrower pad or a via stack of another width left notches
below the TopMetal1 and TopMetal2 spacing (TM1.b, TM2.b); each line now
takes its pad's width, and the vdd and vcas pads of stage 1 stand 3 um
apart.

Routes made the tester slower than CI's aim
-------------------------------------------
With the routes inserted, each tester transient took about a quarter more CPU
time (151 s against 121 s for one slow_cold transient run by hand, three at a
time), because the 35 segments add about 70 nodes to the matrix. The
inductance itself costs nothing: with every route L set near zero the run
took as long (158 s). The whole CI run took 1966 s
against the 1800 s it aims at. The KLU solver ran the transients a third
faster and read the same to a few nV, but its operating point failed on the
detector's dummy HBTs, which carry no current: dynamic gmin stepping failed
at slow_hot and on one mismatch sample, and with classic gmin stepping it
fell through to source stepping. The tester stays on the default solver,
and this was not fixed. On the circuit of revision b41244c (the centred
match, the route loss at 40 GHz and the retuned tanks) one slow_cold
transient takes about 58 s of CPU and CI took 699 s, on the same solver; the
cause of that speed-up was not looked into.

Route loss at 40 GHz shrank the code span
-----------------------------------------
With each route's R at its 40 GHz value, derive.tcl rejected the filter: the
codes spanned 4.44 GHz at typ against 4.63 GHz with R at DC, and the slow_hot
pick fell to code 1. The larger loss flattens the chain's gain against the
code, so only a larger Cpf kept the pick on the centred code, and a larger
Cpf leaves less range to the units. Ld1 went from 95 to 85 pH and Ld2 from
186 to 170 pH, which tunes both tanks higher and steepens the tilt that pulls
the peak onto the centred code. The pick then stays honest with Cpf near
33 fF and 11.2 fF units, and the codes span about 4.9 GHz.

The first centred match cost 0.3 dB of noise figure
---------------------------------------------------
The first buildable match (Lb 200 pH, Lsh 300 pH at in_m, Le 30 pH) held S11
under -11.8 dB on every corner and mismatch sample, but NF at slow_hot rose
from 4.58 dB (the 2 nH Lsh at Q1's base) to 4.88 dB, mostly from the loss of
the small shunt arm. A grid of Lb, Lsh and Le over the four corners and five
mismatch samples each, with .noise at slow_hot, gave Lb 240 pH and Lsh 500 pH
(the largest part allowed) at the same Le: S11 -11.7 dB at worst on those runs
and NF 4.63 dB at slow_hot on the tanks of that time.

Wheeler's rule put a thin strip below its DC resistance
-------------------------------------------------------
Applied face by face, the incremental inductance rule gave the 1.30 um
Metal5 bank bus 0.58 times its DC resistance at 40 GHz, because each face of
a strip 0.94 skin depths thick gets its own skin layer and the metal is
counted twice. The strip's part of R is now never below its DC value, which
leaves TopMetal1 (1.2 to 2.2 times DC for the strip alone) unchanged and
puts the Metal5 bus at 1.07 times DC with its plane return.

One extraction offset left no room for the self-resonance shift
---------------------------------------------------------------
derive.tcl held the extracted core 0.14 GHz above its model, give or take
0.25 GHz, for every code. On the drawn core the difference rises with the
code in the same way at every corner (0.07 GHz at code 0 to 0.41 GHz at code
15), so a single band spent half its width on that slope, and no design left
spare codes for the centre shift of inductors at their minimum
self-resonance. The offset is now a line in the code, which fits every code
at the four corners within 0.075 GHz, with 0.15 GHz either side.

The typical pick sat 0.38 GHz below 40 GHz
------------------------------------------
On the first filter sized for the new allowance the search picked code 8 at
typ, centred at 39.62 GHz, and 0.53 GHz off on a mismatch sample, while
derive.tcl expected code 6. The extracted core gains 0.17 dB at 40 GHz when
the MSB branch turns on, against 0.03 dB in derive.tcl's model. The bank
buses carry the lower bits' current further than bit 3's: with every route R
set near zero the step vanished, and with the Metal5 buses at half their R it
fell to 0.11 dB. With winding capacitance on the inductors (800 GHz on the
resonator, 500 GHz on the others) trim_centre_mismatch failed at 0.61 GHz.
derive.tcl now judges the tester's rule on the response it predicts for the
extracted core, each code's moved up by the extraction offset, and the mid
code moved up to 39.63 GHz. The typical pick is code 8 at 0.09 GHz from
40 GHz, and 0.18 GHz at worst on the mismatch samples.

The detector answered too weakly at slow_hot
--------------------------------------------
With the route loss at 40 GHz, the centred match and the retuned tanks, S21
at slow_hot fell to 15.6 dB, and the tester at slow_hot read 2.42 mV of
response to the -30 dBm tone against its 5 mV minimum, so trim_confirm
failed there. The follower reads the square of its base swing, and the
9.8 fF tap fed it through a divider with the follower's own base
capacitance. The tap and its replica dummy are now 19 fF (3.5 um squares),
which loads rf_out with about 7 fF instead of 4 fF, and slow_hot reads
5.13 mV (tester bench at slow_hot on the extracted core with its routes).

The mirror's falling iref step slewed
-------------------------------------
With a 50 uA rhigh pull-down as the beta helper's only sink, vbm fell on that
current and the base currents alone after a falling iref step, at about
11 mV/ns into the 7.7 pF it holds. The step test undershot by 62 to 64 % of
the step and settled in 2.2 to 3.6 ns at slow_cold and fast_cold, while the
rising step settled in 0.7 ns. The pull-down is now a 0.45 mA rppd, so the
helper sinks nearly as hard as it sources and both steps settle in under
0.5 ns. The sink was kept at 0.45 mA rather than larger because its base
current in the helper comes out of iref, which costs 0.5 % of the stage
currents per 0.1 mA at slow_hot. Figures are from the schematic bias in
tests/bias.test.

A stiffer sink ate the mirror loop's phase margin
-------------------------------------------------
A resistive sink alone raised the helper's transconductance and pushed the
loop's crossover into the HBTs' excess phase. With 0.65 mA and nothing else
the phase margin fell to 44.8 degrees at typ and 39.5 degrees at fast_cold,
against 45 degrees asked. A 6 fF cap_cmim from iref to vss now rolls the loop
off at 1.6 to 3.2 GHz, for 55 to 63 degrees over the corners. 24 fF
overdamped the loop, so the settling passed 1 ns. The bias is a schematic
block, so iref's wiring in a real layout adds to the 6 fF. The slow_cold
settling nears 1 ns at about 8 fF more.

The model's tanh limits made it 5 dB too pessimistic
----------------------------------------------------
With each stage's tanh limit at its bias current, the model's input IIP3 at
typ was -15.51 dBm, while the first two-tone run of the transistors on the
extracted core with its routes gave -10.74 dBm from the third-order slope
and -10.22 dBm at -40 dBm. A tanh at the bias current is 3 dB less linear
than an ideal exponential, and the devices' own emitter and base resistances
linearize them further. Each limit now comes from a DC sweep of its stage at
the corner (2.3 times the bias current at typ), and the model gives
-9.82 dBm at typ.

A planted fault did not converge at slow_hot
--------------------------------------------
With bank 2's MSB line on vss, the patched core's operating point failed at
slow_hot (and at slow_cold before the new bias), with a singular matrix at
vb2 and at the detector's HBTs, while the clean core converged only after
gmin stepping. signoff counts a run that fails as no catch, so the fault
aimed at trim_monotonic was not caught, although the code map failed at the
three other corners. A 1e12 ohm shunt on every node (rshunt in the [spice]
options) now lets every operating point converge without stepping, and the
clean core's figures moved by at most one unit of their last printed digit.

Two layout builds side by side broke each other
-----------------------------------------------
The kit's KLayout PCell library writes preprocessed modules into the
temporary folder under fixed names and deletes them after loading. When the
planted faults built their patched layouts at once, one build's npn13G2 cell
failed with "SG13_dev library not found", because another had deleted the
file first. Six parallel runs of layout/npn13g2.py reproduced it once. Every
layout build now runs KLayout with its own TMPDIR under build/layout.

The tanks rang with the supply pin through the detector
-------------------------------------------------------
With 100 pH in series with the vdd pin and no capacitor on vdd, Rollett K
fell to -40 to -99 in the passband and to -624 at 6 GHz with the detector on
(slow_cold, schematic), and the typ search on the extracted core picked code
13 with an NF of 7.41 dB. Each tank now returns to its own supply node
(vtank1, vtank2), which a local cap_cmim holds at RF ground beside the
collector, and each node is fed from vdd through an rppd. With 2.2 pF tank
capacitors and 4 to 5 ohm feeds the passband was stable, but the pin's
inductance and the local capacitors rang near 6 GHz, where the detector's
follower, its collector on vdd, turned the output port negative: K was -11
at fast_cold with the detector on. The feed damps that ring best near
1/(omega C) of its capacitor at the ring frequency. With the final 4 pF and
3 pF capacitors a 5 ohm feed still failed at 200 pH on the pin, and 10 ohm
passes to 300 pH on the schematic and to 350 pH on the extracted core with
its routes, so both feeds are 10 ohm (56 and 69 mV of drop at typ, schematic). The
detector's base feeds were later cut from 10 to 3.3 kohm (see below), which
damps the follower's input, and K then stays at 8.7 or more up to 2 nH on
the pin at slow_cold and fast_cold (`make supply-sweep` and the sparam bench
at 1, 2 and 5 nH).

A small tank capacitor left the filter with no sizing
-----------------------------------------------------
The first tank capacitors (2.5 pF for stage 1, 3 pF for stage 2) sit in
series with Ld1 and Ld2, so the tanks' reactance falls by 1/(omega^2 C)
below the band and their conductance R/X^2 rises there. At typ the stage 1
port conductance rose from 7.6 to 11.4 mS at 30 GHz against 5.4 to 6.6 mS at
40 GHz. The main passband then lost to the hump near 44 GHz at the high
codes, so derive.tcl found a step of 4.5 GHz and no code map at any Cpf.
Stage 1's capacitor is now 4 pF (36 um x 75 um, in the column beside the
emitter bypass), and Ld1 is 87 pH, so that with the capacitor and its route
in series the tank acts like the 85 pH tank on an ideal return. A larger
capacitor (8.4 pF) did not widen the sizing window further.

The filter sized on the lossier tank lost 0.9 dB at slow_hot
------------------------------------------------------------
The capacitor's series loss, the feed across it and its route raise the
tank's loss. R1 at 700 ohm gave the stage 1 port its previous conductance at
40 GHz, but derive.tcl's passing window still moved from Cpf near 33 fF to
below 31 fF. The extracted core with its routes then gave 14.84 dB at the
trimmed centre at slow_hot against 15.72 dB before, and the previous circuit
with only the new filter values gave the same 14.84 dB, so the loss was the
filter's weaker coupling. At 40 GHz and with the detector on it is 0.87 dB,
enough to take the previous revision's 5.09 mV tester response at slow_hot
below the 5 mV minimum. R1 is now
1.5 kohm, so that the tank is loaded to a Q near 10, and Ld2 is 182 pH
(stage 2 peak near 52 GHz at typ). slow_hot then gives 15.91 dB at the
centre and 15.92 dB at 40 GHz, 0.21 dB above the previous circuit. The
detector reading was estimated from that gain and not run in the tester.

The tank supply routes moved the extracted core below derive.tcl
----------------------------------------------------------------
After the first sizing with the tank supply nodes, every code of the
extracted core with its routes lay 0.15 to 0.26 GHz below derive.tcl's
prediction at every corner, outside the 0.15 GHz allowance. Setting the new
routes to zero length moved code 8 at typ up by 0.16 GHz, so most of it is
the 1 to 2 pH that the routes add to each tank, which the port tables do not
hold. The extraction line was fitted again (-0.134 GHz plus 0.0235 GHz a
code) and the mid-code target moved to 39.88 GHz, which puts the extracted
code 8 where it was. At 39.84 GHz the sizing alternated between Cpf of 27.3
and 30.0 fF from one layout to the next, each layout's wiring selecting the
other, so no committed set could pass make all.

The beta helper starved on a PMOS reference
-------------------------------------------
Fed from the chip's PMOS current source instead of an ideal one, the old
mirror lost most of its reference. Its beta helper stacked a second VBE on the
master's VBE and 0.2 V emitter drop, so the iref pin wanted 1.76 to 1.98 V,
above vdd at every corner. The PMOS twin left saturation, the pin settled at
1.71 V at typ (0.093 V below vdd) and the supply power fell to 8.96 mW as both
stages starved (power bench at typ). The mirror is now regulated. A PMOS on vdd
drives vbm and carries every base current, and an HBT pair with a Miller
capacitor holds the master's collector at 94 % of vbm, 0.91 to 1.01 V. The pin
now sits 0.70 to 0.93 V below vdd over the corners.

Stage 2 ran near the low end of its budget at slow_hot
------------------------------------------------------
With the master's base straight on vbm, the regulated mirror gave stage 2
6.29 mA at slow_hot, 10.2 % under its 7.0 mA and within 2 % of the budget's
edge, while fast_cold gave 7.54 mA. Stage 2's base current drops across its
295 ohm feed and the isolation rppd outside the loop, and beta is lowest at
slow_hot. A 10 kohm rppd now sits in the master's base, which copies part of
that drop and lifts vbm most where beta is lowest. Stage 2 spans 6.40 to
7.55 mA and stage 1 5.44 to 5.94 mA over the corners, at most 8.6 % from
either budget. With 20 kohm the worst case moves to stage 1 at slow_cold
(8.7 %), so 10 kohm sits near the balance.

The first Miller compensation settled slowly
--------------------------------------------
With 2.4 pF from the PMOS gate to iref and 0.5 kohm in series, the regulated
loop had 86 to 92 degrees of margin at typ, slow_cold and slow_hot, but it
settled into 2 % of a 10 uA reference step only after 24 ns at slow_cold. Its
slow pole sits near the master's transconductance over Cc, a 5 ns time
constant with 2.4 pF. Halving Cc alone brought the settling to 17 ns with 3 %
overshoot. At 1.2 pF with the series resistor left out, the pair's 1/gm
feedthrough put a right half-plane zero near the crossover, and typ fell to
60 degrees with 11 % overshoot. Cc is now 1.2 pF with 1 kohm, for 79 to 87
degrees over the corners, at most 1.6 % overshoot and 8 to 12 ns of settling
at slow_cold and fast_cold (tests/bias.test, schematic).

The loop-gain sweep to 1 THz could not be unwrapped
---------------------------------------------------
Swept from 1 kHz to 1 THz as before, the regulated loop's probe runs failed at
fast_cold, because the phase moved by 135 to 158 degrees between two points
near 45 to 47 GHz. That resonance moves with the detector state, so it belongs
to the RF chain behind the probe. The sweep now stops at 10 GHz, where the loop
gain is -48 to -56 dB over the corners. A separate sweep from 1 GHz to 1 THz
found no unity crossing above 10 GHz, with a peak of -6 dB near 150 GHz.

The detector response fell short with the tone 1 dB low
-------------------------------------------------------
A production source holds its level at the probe tip to about a dB, and at
these levels the detector is square-law, so the 5 mV minimum of the trim must
hold with 0.8 of the response at -30 dBm. The 19 fF tap passed 0.65 of
rf_out to the follower's base, and the pick read 5.09 mV at slow_hot (CI run
of revision 8f40afb), 4.07 mV with the tone at -31 dBm. The tap and its dummy
are now 35 fF, which passes 0.77 of rf_out and adds about 1 fF to the load on
rf_out. On the circuit of revision 3e1b3c4 with only the tap changed, the
tester at slow_hot read 8.37 mV, and the project's row detector_response now
holds the response at 6.3 mV or more at every corner. With the regulated
mirror and the tank supplies as well, the CI run of revision 7affb71 gives
9.46 mV at slow_hot, the least over the corners.

The larger tap slowed the detector's base
-----------------------------------------
With the 35 fF tap the 10 kohm base feeds gave each base a time constant of
about 0.6 ns. The reading peaked 0.65 ns after the tone started and then fell
by 0.74 % from the first half of the read window to the second, at every
corner. At slow_cold the pick leads its neighbours by 1.65 and 0.79 mV, so
those leads drifted by 10.0 and 12.8 uV, over the tenth of the tie band that
the settling rule allows, and the tester did not confirm the pick (tester at
slow_cold on revision d32d403, extracted core with its routes). The feeds are now 3.3 kohm, which still
barely loads the base at 40 GHz. Rerunning the same transient with only the
feeds changed, the reading fell by 0.02 % between the halves, and the tester
at slow_cold confirmed with lead drifts of 0.05 and 0.8 uV.

The drawn core's bench lost its operating point at slow_hot
-----------------------------------------------------------
On the regulated mirror, the core bench of signoff/bitra_core.toml stopped
at slow_hot: at code 8 with the detector on, the operating point failed
through gmin and source stepping, and the sp run was aborted. Every
operating point of this circuit already needs gmin stepping. The bench of
signoff/bitra.toml had passed there with its 1e12 ohm node shunt, which
signoff/bitra_core.toml lacked, so the core's configuration now has the same
simulator options, and the core bench gives 16.09 dB at slow_hot.

The kept trim drivers lost their supply pins
--------------------------------------------
The controller's block marks its four sg13g2_buf_4 trim drivers and its
sg13g2_buf_2 det_en driver as do-not-touch ahead of the floorplan, so that the
resizer and the port buffering leave them as instantiated. OpenROAD's global
connection then skips every such cell (warning ODB-0383 on 2_1_floorplan.odb),
and the drivers' VDD and VSS pins were left on no net by the stock power grid
script. The flow's own grid script now lifts the mark on the drivers for the
global connection alone and sets it again afterwards. The routed block then
matched its netlist in LVS with all 790 devices.

The bias PMOS row needed one well and a tap
-------------------------------------------
The first placement of the drawn bias left each PMOS in the generator's own
n-well with no well tie. The kit's DRC deck reported NW.b1 in the 0.8 um gaps
between the wells, and LU.a because no P+ active lay within 20 um of an
n-well tie. The row now stands in one n-well box with an
ntap strip along its top, on vdd.

The PMOS generator's own Metal2 broke the Metal2 space
------------------------------------------------------
With conn_gates and the default via coverage, the kit's Magic generator draws
Metal2 on every source and drain strip and on both gate bars, 0.105 um apart,
which the deck refused 18 times (M2.b, 0.21 um). The bias PMOS are now drawn
with viasrc, viadrn and viagate set to 0, and the Metal2 buses above them put
their own via1 only on the strips they join. The gate pads that no wire
reaches were then below the Metal1 area rule (M1.d) and are widened to
0.6 um by 0.21 um.

Via boxes of 0.19 um were cut nowhere
-------------------------------------
The first routed bias passed DRC but not LVS, which found ten PMOS in the
layout against three in the schematic and every PMOS strip apart from its bus.
Magic cuts a via only where its box holds the 0.19 um cut and a 5 nm border,
so the 0.19 um via boxes on the strips gave pads with no cut. Every via box of
the bias is now at least 0.2 um wide, and LVS passes.

KLayout scripts ended with status 0 on their own errors
-------------------------------------------------------
The macro's pin reader first stopped on an error with `raise SystemExit(...)`,
and `klayout -zz -r` then ended with status 0 and wrote nothing, so make went
on to the next step. KLayout treats SystemExit with a message as a normal
end. layout/pins.py and layout/macro_parts.py now print the message and
leave through `sys.exit(1)`, which KLayout passes on as status 1.

The routed block was placed by its die, not by its shapes
---------------------------------------------------------
The first assembled macro placed the controller's block by the box of its
shapes, whose left edge is its outer supply ring at 2.7 um, but Magic placed
the GDS cell by the boundary that the flow writes, the die from 0 um. The
block stood 2.7 um right of where the script had drawn its straps, and the
right-hand vss strap landed on the block's vdd ring side, so LVS found vdig
and vss shorted. The assembly now places a cell by its FIXED_BBOX where the
GDS gives one, and by its shapes otherwise.

A trim jog aimed at the middle of a net's bounding box
------------------------------------------------------
The det_en line of the core runs from the detector across to a column and
down to the bottom edge, so the bounding box of its shape reaches 58 um to
the right of its pin at the edge. The first assembly ran the det_en jog to
the middle of that box, into empty space, and LVS found det_en open. Each
jog now ends at the label's own point on the core's edge.

The vdd drop ran too close to the vss strap
-------------------------------------------
The macro's vdd drop from the core's vdd rail to the top edge first ran
4.7 um from the left vss strap over about 100 um. The deck's TM2.bR asks
5 um between TopMetal2 lines wider than 2.5 um over a parallel run of more
than 50 um. The drop now runs 6.7 um from the strap.

The macro's schematic named its blocks without their files
----------------------------------------------------------
LVS of the first assembled macro stopped because its schematic used
bitra_core and bitra_bias without holding them. The generated
circuits/bitra_macro.spice now includes bitra_core.spice and bias.spice from
beside itself.

Nodesets did not hold the written word
--------------------------------------
The macro bench first set the register with nodesets on the slave latch of
each flip-flop of the word. Every operating point of the extracted macro
fails its direct Newton iteration and finds its way by gmin stepping, which
ngspice starts afresh without the nodesets, so every code came up as the
word that the latches fall into from zero (code 8, detector off), and the
bench's check of trim[3:0] at the operating point stopped it at code 0. A
nodeset of every one of the 1013 node voltages of a converged point failed
the same way. The bench now holds the node of each word flip-flop that
follows Q through 1 kohm from a source at the stored level, and still reads
the switch lines back at every operating point. The register's own
feedback is 0.42 um devices, so 100 kohm left the latches where gmin
stepping put them.

The resolution runs cost more than the tester's readings
--------------------------------------------------------
A clean-clone CI run of revision 7affb71 took 2385 s on the slower of the
machines that run it, against the 30 minutes it aims at. The nine tester
runs were three quarters of its CPU, and in each the pick and its nearer
neighbour, run again at half the step for the bench's resolution, took about
620 s, more than the three readings together. The resolution only matters
where the step could carry a lead across an edge of the tie band. The step
moves a lead by about 12 uV at most (fast_cold), while at the four corners
the pick leads each neighbour by 0.35 mV or more. The half-step run now
follows the readings and is kept only for a lead within the step's reach of
an edge of the band (0.1 mV at a 0.1 ps step, scaled as the step squared),
together with the pick. Of the nine runs only mismatch sample 3, whose code 9
reads 0.069 mV below the pick, still needs it. The full-step decks did not
change, so every reading and lead is the same to the last digit written. On
one machine, on two cores and one run after the other, the tester at
slow_cold took 405.8 s of CPU against 1003.2 s on revision 7affb71, and
501.8 s against 1137.4 s in a second pair of runs.

The what-if copies held no drawn bias
-------------------------------------
The first run of `make inductor-parts` stopped in 3 s with every row of the
search and sparam benches in error ("there is no file
build/bias/bitra_bias.gds"). The snapshot that the what-if runs take of the
project copied build/layout only, while benches/srf.toml simulates the drawn
bias too, so `make inductor-srf` would have met the same error. The shared
snapshot in lib/bitra/whatif.tcl now copies build/bias as well and refuses to
start without bitra_bias.gds.

The part models hid the stage currents
--------------------------------------
With the drawn parts' models in place every search run stopped at its
operating point ("no such vector stage1"). The search bench reads the stage
currents from the inductor lind inside xld1 and xld2, and the first models
named their inductor lpart. The models now keep bitra_ind's element names.

The coupling ladder's first centre rule failed with no coupling
---------------------------------------------------------------
The ladder first asked that codes 2 and 13 of the sparam bench centre on
either side of 40 GHz at every corner. With no coupling at all fast_cold's
code 13 centres at 40.010 GHz. The search picks code 13 there, the last code
the trim may use, by the detector and not by the sparam bench's S21 peak, so
the rule judged something the circuit does not promise. The rule now holds
each code's centre within 0.3 GHz, one mean code step, of the uncoupled run,
and keeps the code map falling by at most 0.5 GHz a step.

The PCell widened a diameter below its minimum
----------------------------------------------
L2 was first drawn at w = 8 um with d = 29.8 um and Ld1 at 41 um, and both
cells came out the same size. The inductor2 PCell raises d to its own minimum
without a word, and at w = 8 um and one turn that minimum is 43.73 um, so the
table named parts that were not the ones drawn. layout/inductors.py now takes
the minimum from the kit's own function and refuses a smaller d. L2 moved to
w = 6 um, where the minimum is 34.08 um.

The first driven solve saw an open part
---------------------------------------
The first solve of L2 gave S21 of -57.8 dB at 40 GHz with S11 at -0.12 dB,
as if the pins were not joined. Palace reads a conductivity boundary's
thickness in mesh units, and the script had given it in metres (1.5e-6), so
every metal face carried about 22 kohm a square. The thickness is now given
in um, the mesh's unit.

Palace's default solver stalled on the lossy substrate
------------------------------------------------------
With the default multigrid preconditioner GMRES took 3 s an iteration and was
still at a relative residual of 0.07 after 300 s on one frequency of L2 (151 k
unknowns). The silicon's 2 S/m and the metal's surface impedance make a system
that the real-valued preconditioner does not fit. MUMPS on the whole complex
system (one multigrid level, complex coarse solve) converges in one iteration,
at about 150 s and 3.6 GB for that mesh, and the error estimate that Palace
always runs is cut to ten iterations.

A 200 um strip ran out of memory
--------------------------------
The known-answer strips were first 100 and 200 um long on a 3 um mesh. The
200 um one had 276 k unknowns and was killed by the kernel (exit -9) while five
part solves shared the memory. The mesh now runs at 4 um on the faces with
2.5 um at the edges, where the charge crowds, and the strips are 50 and
100 um. Their difference drops the ends and ports just as well.

Two-turn parts of narrow track lose their Q in single vias
----------------------------------------------------------
Lb drawn as two turns at w = 3 um and Ld2 at w = 2 um had 8.5 ohm at 1 GHz and
a Q of 4.3 and 3.8 at 40 GHz. At those widths the PCell joins each crossing
to its TopMetal1 underpass with a single TopVia2 (1.1 ohm by the ITF), so the
vias, not the turns, set the loss. Ld2 is now one turn at w = 8 um (Q 18.6 at
40 GHz in a spot solve) and Lb two turns at w = 4 um, where each joint has four
vias. Lb's Q stays under 15 and is reported with its figures.

Every part was solved over a solid plane
----------------------------------------
The mesh script cut each IND marker out of the Metal1 plane, but its role test
gave every face at the plane's height the PEC role before it asked whether the
face lay in the window. The window is a face of its own at that height, shared
by the slabs above and below it, so it became PEC again and every part of the
first record was solved 9.7 um over a plane that no chip draws (the kit's
PCell blocks every fill layer under its marker). Ld2 then read 200 pH at 1 GHz
against about 318 pH for the closed-form loop of its area, and 26.7 fF a pin.
A face at the plane's height now stays open when it lies inside a marker's
outline, and the solver is held by a known answer that sees the window: a
single turn of 150 um outside at 1 GHz lands 9.6 % under the closed form on a
coarse mesh, and a copy patched to close the window again lands 38.4 % under
and fails the test. A read-back of each solve's mesh fails where a PEC
triangle lies inside the marker. Every part was solved again and redrawn to
its value, except Lsh, which stays 9 % short (see below).

The window read-back flagged the substrate contact
--------------------------------------------------
The first read-back of the open window's mesh found 29 PEC triangles inside
the marker. They were the substrate's backside contact, 200 um down, which
lies under every part by design. The read-back now judges only the faces at or
above the silicon's top.

A paired lead costs the filter's parts their Q
----------------------------------------------
L1 (one turn, w = 8 um, d = 53 um) read 102.1 pH with a Q of 23.8 on its own
and 126.3 pH with a Q of 17.0 at the end of a 60 um paired lead. The lead's two
8 um strips 2.1 um apart carry 0.40 nH per mm and about 1.07 ohm per 100 um at
40 GHz, far more loss for their inductance than the turn. Leads are kept to
the floor plan's shortest, and the turn is sized net of its lead.

Lsh cannot reach its value at a Q of 15 as one turn
---------------------------------------------------
Over the open window Lsh's single turn at w = 8 um and d = 210 um read
404.9 pH with a Q of 7.0 and 29.6 fF a pin. A narrower track (w = 4 um) gave
454.7 pH at 7.3, and larger turns (d = 214 and 222 um at w = 3 and 4 um)
reached 478 and 469 pH but lost Q to 6.4 and 5.1; two turns at w = 8 um lay
past their self-resonance at 40 GHz. A turn that large carries 25 to 30 fF a
pin and resonates near 50 GHz, so each step in size lifts the apparent loss
faster than the inductance. Lsh is drawn at w = 4 um, d = 210 um and kept in
the open items; the fix is a match that needs a smaller shunt part.

A pi fitted through the self-resonance lost its pin capacitance
---------------------------------------------------------------
Lb's first bench model was fitted over every solve point from 1 to 110 GHz,
past its 70.3 GHz self-resonance. A pi has one resonance of L with its pin
capacitance and cannot follow the turn's distributed one above it, so the
least-squares fit traded the pin capacitance away for the high points and
gave 31 fF a pin against the solve's 17.7 fF at 40 GHz. Each fit now stops
below the part's self-resonance (Lb to 70 GHz, Ld2 to 90, Lsh to 40), and its
worst error is still stated over the whole band.

CI failed on a part table left behind its reader
------------------------------------------------
The last CI run on record before this fix stopped in `make inductor-cells` with
"layout/inductor_parts.txt line 3: expected 11 columns, found 9": the
drawing script had been committed with the table's new kind and lead
columns, but the table itself was still the old one. The table with the
redrawn parts is committed now. Every reader of it in Tcl goes through one
reader in lib/bitra/inductor.tcl, and layout/inductors.py holds the same
column count.

The drawn parts' pin capacitance took the input match off centre
-----------------------------------------------------------------
With the bench models of the drawn parts in place of the lumped ones, Lb's
20 fF and Lsh's 24 fF at in_m turned the shunt at in_m capacitive (Lsh at
500 pH with its own 24 fF resonates near 45 GHz), and S11's minimum moved
above 49 GHz. The search at typ gave -8.48 dB over 39 to 41 GHz and
s11_mismatch missed with -7.96 dB (typ, sample 3). We measured Q1's input at
b1 in ngspice (34.7 - j65 ohm at 40 GHz at code 4) and swept the match by
hand with each part's pin capacitance scaled with its value: a series Lb near
130 pH and a shunt Lsh near 160 pH centre the match. Both are redrawn as one
turn at w = 8 um (Lb d = 57 um on its 45 um lead, Lsh d = 82 um) and solved:
Lb 128.9 pH at a Q of 18.7 and Lsh 164.4 pH at a Q of 26.5 at 40 GHz, so Lsh
now also reaches the specification's Q. S11 at typ is -14.5 dB.

Ld2's pin capacitance tilted the chain towards the higher codes
---------------------------------------------------------------
Ld2 drawn at 182.9 pH carries 12.8 fF a pin, which pulled the stage 2 peak
from 52 to 45 GHz at typ. The chain's peak S21 then rose by 0.67 dB per GHz
as the centre fell (20.3 dB at code 0 to 23.0 dB at code 15 on the extracted
core), three times the 0.2 dB per GHz that the pick rule allows, and the
detector picked code 8 at typ with its centre 0.54 GHz from 40 GHz while
code 7 sat nearer. trim_centre_mismatch missed with 0.737 GHz (typ, sample
8). In the search bench, scaled Ld2 models gave 0.51 dB per GHz at 168 pH,
0.40 at 160 pH and 0.25 at 150 pH, where the stage 2 peak near 52 GHz forms
a second hump and code 15's centre jumps to 45 GHz. A smaller Ld1 (70 pH)
doubled the slope, a larger one (105 and 120 pH) left it alone, and a
resistor across Ld2 (800 and 1200 ohm) cost up to 1.2 dB of gain and did
not lower the slope.
Ld2 is redrawn at 160 pH.

The filter cannot yet be sized on the drawn resonator
-----------------------------------------------------
derive.tcl now takes L1 and L2 as their bench models, with their pin
capacitances at p1, p2, m1 and m2 in the network and C2 solved for the zero
of the exact resonator. On those parts no point of the search meets every
rule. With the extraction line measured again on the extracted core
(-0.114 GHz plus 0.0108 GHz a code, worst residual 0.081 GHz over the 64
code centres at the four corners), every point either lets typ pick code 8
while code 7 sits nearer 40 GHz, or leaves the spare codes unbalanced by 1.1
to 1.4 codes, against 1.0. Without the drawn parts' capacitance the sizing
held a 0.5 GHz self-resonance allowance that only lowered the centres, and
that allowance is what kept the spare codes balanced. The pick lands a code
high because the MSB code alone gains about 0.3 dB over code 7 in the
network; with the switches' on-resistance cut tenfold in the network the
step disappears, so the lower bits' switches lose more than the MSB's at the
same branch Q rule. Tried and recorded in this order: the mid-code target
from 39.55 to 39.93 GHz, Cpf from 16 to 30 fF, the unit scales of bits 2 and
3 from 0.82 to 0.96, branch Q minimums of 12 and 14, rh of 30 and 100 kohm,
R1 of 1.1 and 2 kohm, R2 drawn 0.5 and 1.6 um long, C1 left out, L1 at 75, 85, 125
and 145 pH, Ld1 at 60 to 120 pH and Ld2 at 145 to 215 pH. The committed
sizing therefore still comes from the lumped resonator, as before, on the
new port tables; its figures on the drawn parts are what the benches show.

Three causes keep the drawn resonator out of reach
---------------------------------------------------
On revision 860a218 derive.tcl's network on the drawn L1 and L2, with the
extraction line measured for them (-0.114 GHz plus 0.0108 GHz a code) and no
self-resonance allowance, was searched at random: 240 points over Cpf from 26
to 40 fF, the mid-code target from 39.6 to 40.0 GHz, C1 from 2.2 to 15 fF and
the unit scales of bits 1 to 3 from 0.8 to 1.0 (seeds 1 and 2), then 180
points around the best one (seeds 11 to 13). No point passes. The best four
(Cpf 33.1 to 34.1 fF, targets 39.58 to 39.73 GHz, C1 3.9 to 6.5 fF, scales
0.77 to 0.88) leave two problems each, at the ends of the range: slow_hot's
pick or its neighbour on code 1, or fast_cold's extracted pick near code
13.8, and in one of them typ's pick a code off the centred one. Three causes
stand behind this.

The chain has an upper mode. Its second peak near 45 GHz (47 GHz at
fast_cold) passes the main peak at the upper codes in the network wherever
Cpf is below about 31 fF. That peak moves with the stage 1 port's
susceptance and hardly with the code, so it is the stage 1 tank coupled to
the filter through bank 1, and stage 2's rising gain (2.4 at 30 GHz to 6.4
at 50 GHz at typ) lifts it by about 2.5 dB against the main peak. The search
bench on the extracted core, on the committed sizing, shows the same mode
lower. At code 14 at typ it
sits 0.89 dB under the main peak (20.80 dB at 45 GHz against 21.69 dB at
38 GHz), where the network puts it 0.30 dB over, and at code 15 it sits
1.0 dB under at fast_cold and 0.66 dB under at slow_hot. The network's port
tables come from the schematic stages, which is where it parts from the
bench. A series 40 pH and 1.2 ohm at stage 2's output, as its route to the
pad, takes only 0.3 dB off stage 2's rise from 38 to 46 GHz. Making the
stage 1 port 10 to 30 % more inductive in the network, as a smaller Ld1
would, costs 0.4 to 1.6 dB at code 8 and leaves the upper mode above the
main peak at Cpf of 22 and 26 fF.

The trim range is short. Where Cpf keeps the upper mode under the main peak,
the mean step is 0.28 to 0.29 GHz, so the 2.9 to 3.0 GHz spread of the
mid-code centre over the corners takes about 11.4 of the 12 codes from 2 to
13, and no target keeps both slow_hot's and fast_cold's picks inside while
the spare codes stay balanced within a code.

The bank's buses lose most on the lower bits. The bench's peak S21 rises by
0.21 to 0.31 dB from code 7 to code 8 at every corner, against a trend of
under 0.05 dB a code, so the tester picks code 8 at 39.6 GHz at typ while
code 6 sits at 40.1 GHz. In the network the step falls from 0.20 to 0.07 dB
with the resistance of the filter's routes set to zero, which also adds
about 1.4 dB of gain. It falls to 0.15 dB with the p1 and p2 buses moved to
TopMetal1, and to 0.10 dB with the c2 and b buses 3 um wide beside that,
with the wiring capacitance left as extracted. None of the 24 orders of the
bits along the buses takes it below 0.10 dB. On the search bench at typ the
same change, made in the route table alone (every bank bus 3 um wide, the p1
and p2 buses on TopMetal1, no capacitance added), lowers the step from 0.26
to 0.16 dB and raises S21 by 0.45 dB, and the tester still picks code 8.

Not fixed yet. The fix takes the upper mode out of the band, by tuning the
stage 1 tank or lowering its Q, and rebuilds the bank with buses of lower
loss; only then can the sizing move to the drawn resonator.

The rows moved on the drawn parts
---------------------------------
With the bench models of the drawn parts in every bench (the CI run of
revision a0e1ec1 against the lumped parts of the CI run of revision
95a0a8b), four rows moved by more than a few tenths. The trimmed centre
went from 0.09 to 0.43 GHz at typ and from 0.15 to 0.58 GHz on a typ
mismatch sample, because the filter is still sized on the lumped resonator
and the detector keeps a code about one step above the centred one (see the
two notes above). S11 at slow_hot went from -12.6 to -11.2 dB, because Lb
and Lsh came out 3.1 % and 2.7 % above their values and the match's minimum
sits below 40 GHz; scaling both down by 8 % in the search bench gave
-19.5 dB at typ, so the next redraw of the pair takes them to about
118 and 151 pH. K at fast_cold went from 97.6 to 9.6, most of it from the 21
couplings that now enter the sparam bench. S21 at slow_hot lost 0.42 dB and
the detector's response 0.86 mV, both to Ld2's retuning from a 52 to a
50 GHz peak with more pin capacitance. On the parts' own loss
(`make inductor-parts` on revision 40dd573) trim_centre_mismatch misses with
0.651 GHz on typ sample 7, because the higher Q steepens the chain's rise
with the code.

Each code's nodesets cost a parse of the macro
----------------------------------------------
The macro bench started every code's operating point from nodesets composed
from two reference points, and it converged directly, but a nodeset's value
is fixed when ngspice parses the deck. Each of the 17 code points therefore
paid a parse of the extracted macro (about 2.2 s, nearly all of it the
expansion of its 892 kit MOS subcircuits) and an operating point whose 642
nodesets cost about 0.13 s in each iteration that holds them. The bench took
93 to 112 s of CPU at typ and 124 s at slow_hot on our 2-core runs, against
28.0 and 29.5 s for the search bench there. These did not help:

- Altering the keepers in one session and starting each point from the one
  before it. ngspice opens every operating point with the junction
  initialisation, so an op right after a converged op at the same word still
  needed gmin stepping, and each AC analysis leaves its small-signal solution
  where the next operating point starts.
- Ties to an alterable target (B-sources, released by a two-point DC sweep).
  The DC sweep converged, but the AC analysis then solved its own operating
  point from scratch, because ngspice honours noopac only in a linear
  circuit.
- The first reference's values at every node, or the mean of both
  references at the moved nodes, as fixed nodesets for every code. Both fell
  back to gmin stepping.
- A copy of the kit's MOS library with only the one model card that each
  subcircuit uses. The parse went from about 3.2 to 2.8 s, far too little.
- A gmin factor of 100 or 1000 from scratch took 234 to 455 iterations a
  point at typ, against 258 to 290 at the default of 10.

What works is a start element of our own (benches/start_value.va, built by
`make macro`). It pulls its node to an alterable target through 1e6 S, but only
while ngspice's iniLim is set, which is the first iteration of an operating
point, so it stamps nothing into the converged point or the AC matrix. Its
own check node has to sit at 1 V after every point, or the bench stops. With
start elements alone, typ converged in 9 iterations a code, but at slow_hot
every code fell back to gmin stepping, because the npn13G2's self-heating
needs its nodes held for more than one iteration. Those nodes do not move
with the word, so they keep ordinary nodesets (19 of them), and the one parse
serves every code. The search now runs in one ngspice session in pipe mode:
the 16 detector-on codes, the pick in Tcl, and the picked code with the
detector off. Both reference points share one deck. KLU saves the default
solver's reorder of about 0.25 s at each operating point.

.. list-table:: CPU of the macro bench against the search bench, s
   :header-rows: 1

   * - Corner
     - Before
     - Session, first runs
     - Search bench
     - Session, later runs
     - Search bench
   * - typ
     - 93.2 and 111.9
     - 18.0 and 21.5
     - 28.0
     - 25.7
     - 23.4
   * - slow_cold
     - not run
     - 28.1
     - 32.1
     - 27.1
     - 27.3
   * - slow_hot
     - 124.1
     - 23.5
     - 29.5
     - 32.6
     - 38.2
   * - fast_cold
     - not run
     - 27.9 and 24.4
     - 21.5
     - 22.4 and 23.2
     - 22.7 and 21.5

The figures are the sum of ngspice's CPU over each bench's runs, from
`signoff sim ... --corner X --samples 0` on two cores of a machine that
other jobs shared, with the search bench and the macro bench of a corner
run one after the other. In the later runs the macro bench is within the
search at slow_cold, slow_hot and once at fast_cold, and over it at typ
(2.3 s) and in the second fast_cold run (1.7 s). Most of the spread is in
the reference deck, which took 10.0 to 13.4 s at typ, slow_cold and
fast_cold and 19.5 s at slow_hot, while the session took 10.4 to 13.8 s.
Every figure that the macro bench prints came out the same at typ and
slow_hot, and the raw sweeps moved by at most 3.7e-7 dB in S21. A gmin
factor of 30 saved 5 s of the reference deck at fast_cold and cost 3 s at
slow_cold, and the default solver is kept for that deck, because KLU took
34.4 s over it at slow_cold against 14.4 s (signoff/pending,
macro_bench_time).

The reference points are the remaining cost. From scratch the first takes
about 360 Newton iterations and the second about 240 at fast_cold, at about
16 ms an iteration with the default solver, and the deck's own parse adds
about 3.5 s. We tried to solve only the first from scratch, or to change how
they are solved, at fast_cold. None of these helped:

- One DC sweep from the first reference to the second. The word's five
  keepers went on B-sources that follow test_mode, so a sweep of vtest from
  vdig to 0 moves the whole word. The sweep fell back to gmin stepping at
  its first two points, and with 20 steps again at mid-rail, and each
  failed point first spends its itl2 iterations. It took 32.0 s with 10
  steps (2426 iterations) and 37.4 s with 20 (2149 iterations), against
  10.7 to 13.1 s for the deck's two operating points (601 iterations).
- The second reference from the first through the start elements. In the
  session's deck, whose start elements and nodesets hold the first
  reference's values, an operating point at the second word did not
  converge directly, and its gmin stepping took 1325 iterations (15.1 s
  with the parse).
- KLU for the reference deck took 58.0 s (4170 iterations).
- Source stepping alone (gminsteps=0) failed twice and then ran for more
  than 600 s of CPU without finishing, so we stopped it.

A third set of trials, run at fast_cold on the reference deck of one run
folder (`ngspice -b`, one thread each, up to four side by side on an
otherwise idle machine, so the iteration counts are exact and the CPU
figures only from runs made alone), changed how the reference points are
solved or where they are solved. None brought the bench within the search:

- A smaller gmin factor. The two references took 601 iterations at the
  default factor of 10, 347 at 4, 394 at 3 and 508 at 2. The other corners
  did not follow: at 3, typ took 630 against 567, slow_cold 562 against 732
  and slow_hot 807 against 1016. Over the four corners that is 2393
  iterations against 2916, about 2 s a corner, and it makes typ worse.
  This is far short of the gap, and the factor that wins changes with the
  corner, so the default is kept.
- Spice3 gmin stepping with 3, 5 or 8 steps failed at each count, and the
  source stepping that followed also failed, and the runs were stopped there. Pseudo-transient alone
  (`optran 0 0 0 10p 2n 0`) took 771 iterations for the first reference.
  Direct iteration with 300 iterations allowed did not converge, and the
  gmin stepping that followed brought the total to 659.
- Nodesets from the converged first reference, given to its own solve from
  scratch, did not help. On the 21 npn13G2 nodes this took 368 iterations,
  on the controller's 389 nodes 364 and on the other 607 nodes 366, against
  360 with none. With direct iteration, each set fell back to gmin stepping.
  So no small set of nodes, HBT, analog or digital, is what holds the solve
  back.
- One session for everything, which the earlier trials had not run. ngspice
  does switch solvers within a session (`option sparse`, then `option klu`
  before the codes). From scratch the first reference took 360 iterations
  with the default solver and 1544 with KLU. But the session's 21 npn13G2
  nodesets are fixed at the parse. Start elements in their place let the
  first code fall back to gmin stepping at fast_cold (1519 iterations). To
  set nodesets after the references, `alterparam` has to be followed by a
  `reset`, and a reset took 2.3 to 2.9 s, nearly the 4.1 s of a parse.
  An alter of a start element costs about 0.09 ms (5000 took 0.45 s), so
  the start elements themselves are cheap.

The floor of the present design follows from these runs. The session alone
took 10.9 to 13.7 s at fast_cold: its parse is 4.1 s, and the 17 code points
take 0.3 to 0.5 s each, because every operating point opens with ngspice's
junction initialisation and needs about 14 iterations even from the exact
start. The search bench took 16.6 and 17.4 s in the same runs. Solving the
two references from scratch on the whole macro adds at least 347
iterations (the best factor above), about 5 s, and a second parse or a reset adds 2.3 to 4.5 s. So
at fast_cold this design needs at least about 18 s, against 16.6 to 17.4 s
for the search. In
the runs, `signoff sim ... --corner fast_cold --samples 0` with the macro
bench and the search bench one after the other took 25.6 s for the macro
bench (11.9 s for its reference deck, 13.7 s for its session) against 17.4 s.
The other corners, run three at a time, took 24.4 s at typ against 27.0 s,
30.5 s at slow_cold against 28.3 s, and 35.1 s at slow_hot against 38.5 s.
To bring the bench within the search, the references have to come from
something other than a solve from scratch of the whole macro, for example
the analog part and the controller solved apart in small decks and their
points composed. That is not built (signoff/pending, macro_bench_time).

The output tank and the input match tolerate only 0.001 of coupling
--------------------------------------------------------------------
The coupling ladder of every pair at both signs and every corner (revision
4b5161e, doc/inductor_coupling.txt) finds 35 of the 42 ladders holding 0.01,
but Ld2 with Lb tolerates 0.001 at k > 0 and 0.003 at k < 0, Ld2 with Lsh
0.001 at either sign, and L1 with Lsh, Ld1 with Lb and Ld1 with Ld2 0.003 at
one sign. Ld2 is the output tank and Lb and Lsh are the input match, so a
mutual term between them closes a loop around both stages, whose gain is
27 dB at fast_cold. K falls below 1 where the loop turns regenerative, and
near 47 to 48 GHz, where the second stage peaks, the loop also pulls the
upper codes onto a hump of its own. L1 with Lsh closes the same loop through
the resonator. Ld1 with Lb or Ld2 closes a loop around one stage, which stays
stable but pulls stage 1's tank and moves code 15 by 0.35 to 0.39 GHz.

Three changes were tried on scratch copies, at fast_cold and on Ld2's two
pairs only. A 1.5 kohm resistor across Ld2 raised the baseline K from 9.6
to 15.2 and cost 0.6 dB of peak S21, and Ld2 with Lb then held 0.003 at
either sign. A 750 ohm resistor across Ld2 raised K to 20.9, cost 1.1 dB and
gave 0.003 on both pairs at either sign, and K at 0.01 was still 0.22 and
0.92 for Ld2 with Lb and 0.63 and -0.03 for Ld2 with Lsh (k > 0, then
k < 0). A 1 kohm resistor across Lsh cost 0.2 dB and raised Ld2 with Lsh to
0.003 at k < 0 only. None reaches 0.01, so none is kept.

The floor plan follows the tolerances instead. L1, Ld2 and Lsh were moved
by 5 to 6.2 um, so that L1 with L2 and Ld2 with Lsh keep within a third of
what they tolerate, but Lb with Ld1 (0.0039), Lb with Ld2 (0.0005) and Ld1
with Ld2 (0.0018) stay above a third, because the core's outline holds Lb
and Ld1 at the stage 1 corner and Ld2 at the foot of the drop. The floor
plan's coupling check stays open until the core is redrawn
(signoff/pending, inductor_coupling).


CI failed on the macro bench's start element
--------------------------------------------
The CI run of revision 36125f3 stopped every macro bench with "start_value.osdi
is missing", and SIGNOFF FAIL on signoff/bitra_macro.toml. mk/macro.mk named
$(START_OSDI) among the macro target's prerequisites before it defined the
variable, and make expands a prerequisite list when it reads the rule, so the
target asked for nothing. The runs that measured the session had built the
element by hand. The variable is now defined at the top of the file, and
tests/make.test checks that a dry run of `make macro` on a fresh copy builds it.


Lb coupled to Ld1 by more than a third of its tolerance over the plane
-----------------------------------------------------------------------
Every pair whose closed-form coupling at its floor-plan place exceeds a tenth
of what it tolerates is now solved together in Palace (`make inductor-groups`,
the group mesh of 10 um with 6 um edges, 1 and 40 GHz, revision 64f776e, the
records in circuits/inductor_groups). The vss plane beyond the markers carries
each loop's image, and the pairs of two turns come out 2.3 to 25 times under
the closed form. Lb with Ld1 was still too strong: with Lb at the foot of the
input bar it gave -0.00127 at 40 GHz (closed form -0.0039), against a third
of the 0.003 that the pair tolerates. The markers sat 36 um apart across the
stage 1 corner.

Lb and its in_m and b1 terminals moved 20 um up the bar, which opens the
clearance to 50 um, and the pair solved again gives -0.00068 (closed form
-0.0026). Ld1 could not move instead, because the drop holds it within 5 um
on the right and a longer lead would change its value. The in_m link keeps
its 160 um, so the match sees the same route, and the core's redraw has to
bring Q1's base to the moved b1 terminal. Moving Lb up brings it beside the Le
strip, and their closed form rises from -0.0013 to -0.0029. Solved, they give
-0.0028, under a third of their 0.01.


L2 couples to the Le strip more than the closed form says
---------------------------------------------------------
Solved together in the same run, L2 with Le gives +0.0068 at 40 GHz, 2.2
times the closed form's +0.0031 and twice a third of the 0.01 that the pair
tolerates, and Lb with Le gives 0.96 of its closed form. The finer mesh of
Lb with Ld1 (6 um, edges 4 um) gives L2 with Le +0.0067 (11,804 tetrahedra,
454 s of CPU, a run of the solver on the same group file kept in no record),
so the coarse mesh is not the cause. Le is a TopMetal2
strip over the vss plane, 20 um from L2's
marker. L2's flux goes down through its open window and comes back up at the
window's edge, right beside the strip, and the closed form (the strip with its
image in a whole plane, and L2 in free space) cannot see that. So for a strip
beside a window the closed form is no bound. The unsolved pairs of Le stay on
the closed form, at most 0.00033, which is under a third of their 0.01 even
at twice that.

Neither part can move on the present core: L2 sits on m1 and m2 in the
resonator's cluster, and Le runs between Q1's emitter and its bypass along
the bar's edge. The lever left is a vss guard (a grounded wall of the via
stack from Metal1 to TopMetal2) between Le and L2's marker, which neither the
floor plan nor the solver draws yet, or a core redraw that takes Le's
emitter and bypass away from the resonator. The floor plan's coupling check
stays open on this pair.


Every carry of the bank lifted the chain's peak
-----------------------------------------------
On revision 3bcfeba the search bench on the extracted core found the peak
rising at each carry into a higher bit: from code 7 to code 8 by 0.26 dB at
typ over a centre step of 0.21 GHz (1.26 dB per GHz), and 1.10 to 1.43 dB
per GHz at the other corners, with the 3 to 4 step at 0.27 to 0.31 dB per
GHz. Each branch hung between the c2 bus and the p1 bus, both fed at the bit
3 end, and the p1 and p2 buses were Metal5 1.3 um wide, so the lower bits'
current crossed two to four lossy segments of both buses where bit 3's
crossed one. The switches added their own share, because the upper bits'
units are lighter per um of switch. Low-loss buses alone were not enough
(0.26 to 0.16 dB in the route-table what-if), and in derive.tcl's network the
step kept 0.07 dB with every route R at zero.

Three changes balance the bits:

- Every bank bus runs on TopMetal1 3 um wide, the p1 and p2 buses over the
  Metal5 strip that carries the lower units, so a segment loses 0.10 to
  0.17 ohm at 40 GHz, where the Metal5 bus lost 0.73 to 1.19 ohm.
- Each bit's switch has its own finger width. derive.tcl --balance 1 moves
  each bit from the least width of the branch Q rule while that lowers the
  sum of squares of the code steps at typ in the network, and the design
  file keeps the result (1.0, 1.16, 0.92 and 0.84 of bit 0's finger). The
  unit shares of bits 2 and 3 came down to 0.84 and 0.83 to keep the steps
  near binary with the narrower fingers.
- The strap from the p1 via down to the p1 bus is Metal5 1.7 um wide
  (1.9 ohm), see the next note.

On the extracted core with its routes (search bench at every corner,
revision 7a98e0e) the 7 to 8 step is 0.17, 0.14, 0.11 and 0.21 dB
per GHz at typ, slow_cold, slow_hot and fast_cold, and the 3 to 4 step 0.15,
0.11, 0.04 and 0.21. The trimmed centre lies 0.22, 0.07, 0.14 and 0.04 GHz
from 40 GHz (0.43, 0.06, 0.13 and 0.16 before), and within 0.23 GHz on every
one of the ten mismatch samples at every corner (0.583 GHz on typ sample 7
before).

The code step row is still missed, with 0.24 to 0.33 dB per GHz. What is
left is the chain's own slope at the low codes, where the peak rises 0.06 to
0.12 dB a code (1 to 2 at typ, slow_cold and slow_hot, 2 to 3 at fast_cold),
and the carry into bit 1, which gains 0.03 to 0.08 dB more than its
neighbours on the bench while the network puts it level. The network does
not hold that difference, so derive.tcl's balance cannot remove it.


Low-loss buses let the upper mode pass the main peak in the network
-------------------------------------------------------------------
With every bank bus on TopMetal1, derive.tcl found no point of its search.
The chain's upper mode near 45 GHz rose by 0.5 to 1 dB in the network and
passed the main peak at the upper codes wherever the codes reached 40 GHz,
because the Metal5 bus's loss had been what kept it under (0.06 to 0.14 dB
of margin at codes 10 to 15 on the old routes). The loss now sits in the
Metal5 strap from the p1 via to the p1 bus, 1.7 um wide, which every
switched code shares and which therefore weighs no bit against another. In
the network that strap keeps the mode 0.3 dB under the main peak with the
bits balanced. The strap costs about 0.6 dB of peak gain in the network
against a TopMetal1 strap, so it goes once the mode is repaired.

On the extracted core (search bench, revision 7a98e0e) the network's
margin is not reached. At code 15 the mode sits 0.60 dB under the main
peak at typ (0.71 dB on revision 3bcfeba),
and over the ten typ mismatch samples 0.38 dB over it to 1.41 dB under,
against 0.04 to 1.42 dB under before. On sample 7 the centres of codes 13
to 15 jump to the mode at 43.5 to 45.0 GHz at typ, slow_cold and slow_hot,
and those of codes 14 and 15 to 46.4 GHz at fast_cold. No trimmed row
moves, because the picks lie at codes 2 to 11. A
strap 1.0 um wide (3.0 ohm) was tried on the same design, sized again until
derive.tcl and the layout agreed. It kept the mode 0.19 to 1.08 dB under on
every typ sample, but S21 at the trimmed centre fell by 0.55 dB at every
corner, NF at slow_hot rose from 5.42 to 5.62 dB (5.95 dB on one sample,
against 6), and the code steps rose to 0.30 to 0.38 dB per GHz. The 1.7 um
strap is kept, because the noise figure at slow_hot has the least margin of
the binding rows and the mode needs its own repair in any case.


The sizing alternated between two layouts
-----------------------------------------
With the new buses the passing range of Cpf in derive.tcl's search is about
1 fF wide, and each layout's wiring moved the search to the other grid side
of Cu: mid_ghz at 39.88 and 39.89 GHz gave two sizings that picked each
other, and 39.90 GHz put fast_cold's extracted pick near code 13.5. At
39.87 GHz `make filter` and `make layout routes wire-loads` reproduce each
other.


The drawn resonator stays out of reach after the bank's repair
--------------------------------------------------------------
On the balanced bank derive.tcl still finds no point on the drawn
resonator. With inductor_models set to circuits/inductor_parts.spice (L1
104.21 pH with 12.27 fF a pin, L2 64.52 pH with 5.70 fF, C2 solved to
73.72 fF) every point of the search from 20 to 330 fF of Cpf misses its
rules, because the upper mode passes the main peak at most codes and the
centres jump by 2.4 GHz. Sizing on the drawn resonator waits for the mode's
repair.


The upper mode cannot be held down from the stages alone
--------------------------------------------------------
The sparam bench now measures the upper mode of every code in both detector
states: the main peak of S21 (the maximum nearest the code's centre) less
the highest other local maximum from 30 to 60 GHz. On revision d2156f0
(extracted core and bias, kit buffers on their schematics) every code from 3
up has one at every corner, and the least margin is 0.87 dB at typ,
0.82 dB at slow_cold, 0.69 dB at slow_hot and 1.06 dB at fast_cold, always
at code 15 (typ: 21.82 dB at 37.6 GHz against 20.95 dB at 44.9 GHz). The
row upper_mode asks for 3 dB at every corner. A corner at which no record
has a second maximum prints nan, so the row fails there rather than pass on
a margin that the circuit does not show.

An AC run of the bench's deck at typ, code 15, shows what the mode is. The
voltage at c2 has two peaks, at 37 and 46 GHz, with a dip at 42 GHz where the
resonator loads it. p1 swings 3.6 times more at 46 GHz than at 37 GHz while
c2 stays within 15 %, and stage 2's gain from b to rf_out rises by 2.7 dB
from 37.5 to 45 GHz. So the passband and the upper mode are the two modes of
stage 1's tank coupled to the resonator through bank 1, and stage 2 lifts
the upper one. Loading c2 damps both modes alike, which is why stage 1's
loading buys nothing. A smaller Ld1 weakens the mode (at 70 % of Ld1 no
code has one at typ) and capacitance at c2 strengthens it (20 fF take code
15 to 0.24 dB).

Each lever was tried in a scratch copy of the project on the search and
sparam benches (`signoff sim`, extracted core). Resistors and capacitors
that the stages would gain were added as ideal elements at the top level of
circuits/bitra.spice, Cpf and R2 were changed in their sources and the core's
layout was drawn again, and Ld1 was scaled in its bench model. The search ran
on every mismatch sample of the locked rows (ten at typ, five at the other
corners) for the levers in the table, and at the nominal point only where the
table says so. The search without a lever ran on revision 3bcfeba, whose
circuits are those of d2156f0. The code step is the largest peak change per GHz of centre
change between neighbours among codes 1 to 14 with the detector off, the MSB
pair (codes 7 and 8) given apart.

.. list-table:: Levers against the upper mode, search and sparam benches
   :header-rows: 1

   * - Lever
     - Upper mode, typ / slow_cold / slow_hot / fast_cold (dB)
     - Picks, typ / slow_cold / slow_hot / fast_cold
     - Code step, other pairs (7 to 8) (dB/GHz)
     - NF at slow_hot (dB)
     - S21 at slow_hot (dB)
     - Worst centre error (GHz)
   * - None
     - 0.87 / 0.82 / 0.69 / 1.06
     - 8 / 3 / 2 to 3 / 11 to 12
     - 0.25 to 0.40 (1.03 to 1.51)
     - 5.49
     - 15.71
     - 0.583
   * - Stage 2 tuned into the band at a lower Q (30 fF from c4 to vss, 400 ohm across Ld2)
     - 4.14 / 3.80 / 3.55 / 4.53
     - 8 / 3 / 2 to 3 / 11 to 12
     - 0.57 to 0.79 (1.58 to 2.02)
     - 5.58
     - 13.86
     - 0.861
   * - Stage 2 tuned into the band (20 fF from c4 to vss), nominal only
     - 3.76 / 3.32 / 3.09 / 4.46
     - 8 / 3 / 3 / 11
     - 0.61 to 0.78 (1.68 to 1.88)
     - 5.53
     - 15.92
     - 0.677
   * - Stage 1's tank loaded at c2 (R1 with 1.5 kohm beside it, 750 ohm in all)
     - 0.84 / 0.84 / 0.71 / 0.98
     - 8 / 4 / 3 to 4 / 12
     - 0.24 to 0.48 (1.03 to 1.49)
     - 5.74
     - 15.16
     - 0.496
   * - Cpf at 34 fF (4.75 um square)
     - 0.96 / 0.97 / 0.89 / 1.06
     - 3 to 4 / 0 / 0 / 8
     - 0.35 to 0.58 (0.64 to 1.25)
     - 4.88
     - 17.74
     - 0.403
   * - Cpf at 34 fF and 20 fF from c4 to vss
     - 4.08 / 3.62 / 3.45 / 4.78
     - 3 to 4 / 0 / 0 / 8
     - 0.23 to 0.61 (1.19 to 1.69)
     - 4.91
     - 17.98
     - 0.530
   * - Ld1 at 85 % (76.5 pH in its bench model), nominal only
     - 2.09 / 2.06 / 1.78 / 2.44
     - 12 / 8 / 8 / 15
     - 0.69 to 0.80 (1.18 to 1.47)
     - 6.06
     - 14.68
     - 0.633

Further levers were screened at typ on the sparam bench alone, with the
search's nominal run where the margin moved. R1 at 1 kohm and 500 ohm in all
gave 0.86 and 0.81 dB. 10 and 20 fF from c2 to vss gave 0.51 and 0.24 dB.
750 ohm across Ld2 gave 1.08 dB. R2 drawn 0.55 and 1.5 um long gave 0.86 and
0.87 dB. The output match xcout enlarged by 22 to 222 fF gave 1.33 to 1.73 dB,
saturating above about 120 fF, with the typ centre 0.53 to 0.55 GHz off.
Stage 2 at a higher Q near 44 GHz (xcout cut to 50 fF and 25 fF at c4, as
negative and positive what-if capacitors) gave 4.45 dB with a code step of
0.87 and the typ centre 0.71 GHz off. A resistor from p1 to vss, which the
filter would carry, gave 1.11 dB at 2 kohm and 1.34 dB at 1 kohm with the
code step nearly unchanged (0.32 at typ), and 1 kohm from m2 to vss gave 0.94 dB.

Only stage 2 tuned into the band reaches 3 dB, because the mode and the
chain's tilt come from the same rising gain of stage 2. Today that rise
cancels the filter's own fall of the peak with the centre, so taking it away
leaves a tilt of 0.6 to 0.8 dB/GHz and puts the typ pick 0.68 to 0.86 GHz
from 40 GHz, past the specification's 0.6 GHz. A larger Cpf tilts the
filter the other way and brings the code step back near today's (0.23 to
0.61 with the MSB pair apart, against 0.25 to 0.40), but it lowers every
centre by about 1.45 GHz, so both slow corners pick code 0. Stage 1's loading, R2 and
the output match do not reach 1.8 dB, and a smaller Ld1 moves every centre
up by 1.4 GHz, puts fast_cold on code 15 and NF at slow_hot over 6 dB.

The lever chosen is stage 2 tuned into the band by xctune, a cap_cmim from
c4 to vss drawn right of the output match with its plate on the output's vss
plane. It changes no drawn inductor. On the drawn resonator with the balanced
bank, derive.tcl then finds a point, where without the tuning it found none
because the mode passed the main peak in its network at the upper codes. So
the filter is now sized on the drawn L1 and L2, and the chain tests against
derive.tcl pass. Two sizes of the part were run with the filter sized again
on each, on the extracted core with its routes at every corner and sample
(search and sparam benches, 20 fF on revision 9d5151f, 10 fF on revision
e5530b7):

.. list-table:: Stage 2's tuning with the filter sized on the drawn resonator
   :header-rows: 1

   * - xctune
     - Upper mode, worst
     - Code step
     - Trimmed centre, corners
     - Every typ sample
     - NF at slow_hot
     - S21 at slow_hot
   * - 20 fF (3.62 um)
     - 3.56 dB (slow_hot)
     - 0.68 to 0.78 dB/GHz
     - 0.27 GHz (fast_cold)
     - 0.53 GHz (sample 9)
     - 5.49 dB
     - 15.81 dB
   * - 10 fF (2.60 um)
     - 2.15 dB (slow_hot)
     - 0.53 to 0.63 dB/GHz
     - 0.21 GHz (fast_cold)
     - 0.26 GHz (sample 8)
     - 5.48 dB
     - 16.07 dB

The mode and the tilt come from the same slope of stage 2's gain, so no
size gives both rows. We keep 10 fF, which held the trimmed centre within
the 0.3 GHz aim on every typ sample (0.34 GHz at worst on a slow_cold sample
of the S11 rows), and leave upper_mode and code_step open with these records.
After Le was drawn again to its value the filter was sized again (Cpf from
24.8 to 25.1 fF), and in the CI run of revision 6232bd1 the trimmed centre
lies over the aim on four of the ten typ samples, within the specification's
0.6 GHz (the datasheet's table of rows on the drawn parts).
The peak now rises by 0.15 to 0.25 dB at every code step, evenly, so the
tester's pick can sit up to one code above the centred one, and the bank's
balance keeps any one carry from adding to that. The bias tests' slow_hot
transient, which stopped with "timestep too small" with the part on the old
filter, runs through on the resized one (tests/bias.test, revision 9d5151f).


A vss guard takes L2 off the Le strip
-------------------------------------
Neither part could move far enough. We estimated each arrangement by a scratch
solve of L2 and Le together at 40 GHz alone, on the group mesh (10 um, edges
6 um), about 80 to 100 s of CPU each and 162 s with Lb, none of it kept as a
record. The table gives k at 40 GHz and Le's own inductance in the same
domain, which is 28.89 pH as placed.

.. list-table:: L2 with Le at 40 GHz, scratch solves on the group mesh
   :header-rows: 1

   * - Arrangement
     - k
     - Le, pH
   * - As placed, over the plane alone
     - +0.00681
     - 28.89
   * - L2 with m1 and m2 11 um along the bank's end
     - +0.00403
     - 28.79
   * - Le on the bar's left side, e1 at (262, 305)
     - +0.00259, and -0.00856 with Lb
     - 28.81
   * - Guard x 294 to 298, 4 um from the strip
     - +0.00250
     - 21.13
   * - Guard x 298 to 302
     - +0.00283
     - 25.60
   * - Guard x 298 to 306
     - +0.00239
     - 25.62
   * - Guard x 302 to 306
     - +0.00285
     - 27.14
   * - Guard x 304 to 308
     - +0.00284
     - 27.67
   * - Guard x 306 to 308, up to y 340 only
     - +0.00512
     - 28.29
   * - Guard x 306 to 308, from y 320 only
     - +0.00387
     - 28.33
   * - Guard x 306 to 308, Metal1 to TopMetal1 only
     - +0.00500
     - 28.49
   * - Guard x 306 to 308, y 298 to 372 (placed)
     - +0.00299
     - 27.93
   * - Guard x 302 to 306 with L2 moved 11 um
     - +0.00217
     - 27.25

Every guard runs from y 298 to 372 unless the table says otherwise. It is a
vss wall of the whole via stack from the Metal1 plane to TopMetal2, solved as
a perfect conductor. Where the wall stands between the strip and L2's marker
matters little for k, but its height and its length along L2's side matter a
lot. The flux that still reaches the strip comes over the top of the wall,
and a shorter or lower wall lets more of it round. Moving L2 along the bank's
end was not enough and would have moved m1, m2 and the bank's routes with it.
Le on the bar's left side sits beside Lb's lead, and Lb's window couples to it
by -0.0086.

The wall is placed 2.24 um outside L2's marker (x 306 to 308, y 298 to 372),
where it takes least of Le's own inductance. The solver and the floor plan
both draw it. A guard line in the floor plan belongs to one part, which is
solved alone and in every group with it, and the floor plan's check refuses a
group record whose guards differ from the plan's. Solved again with the wall
(the records of revision ef199bf, `scripts/inductor_em.tcl --only "le l2_le
lb_le"`), L2 with Le gives +0.00299 at 40 GHz against the 0.00333 allowed, Lb
with Le -0.00272 (was -0.00280), and every pair holds a third of its
tolerance. The margin on L2 with Le is 10 %, against a mesh error of about
1.5 % on this pair over the plane alone.

The sparam bench with the new coupling table and Le's new model (revision
ef199bf, `signoff sim signoff/bitra.toml sparam --samples 0`, which reports
the rows on the schematic because the bias has no layout) moves little. The
figures before are the same bench on the coupling table and models of
revision 828c41f.

.. list-table:: Sparam bench, worst over the codes and both detector states
   :header-rows: 1

   * - Corner
     - Rollett K, before and after
     - abs(Delta), before and after
     - Rejection, dB, before and after
   * - fast_cold
     - 50.91 and 54.25
     - 0.93463 and 0.93463
     - 52.26 and 52.80
   * - typ
     - 85.79 and 91.31
     - 0.93359 and 0.93359
     - 48.49 and 48.31

The guard costs Le's inductance
-------------------------------
The wall beside the strip carries part of Le's return current, so the strip
loses inductance. Solved alone with the wall (12,612 tetrahedra, 1937 s of
CPU), Le falls from 29.67 to 28.73 pH at 40 GHz, 4.2 % under its 30 pH
target.

The strip is therefore drawn 2.6 um longer (60.6 um), with e1_dc moved up to
(286, 359.6) and the wall left where it stands, which puts its top 12.4 um
above the strip's end. The length came from the old solve's 0.495 pH per um.
Solved again alone with the wall (revision 09660b1, 12,611 tetrahedra,
1662 s of CPU), Le gives 29.77 pH at 40 GHz, 0.8 % under its target. The
added length carries only about 0.40 pH per um, so the whole strip's
average overstates what a longer strip gains. The longer strip reaches further along L2's
side, so L2 with Le rises from +0.00299 to +0.00312 at 40 GHz, against the
0.00333 allowed, and Lb with Le moves from -0.00272 to -0.00271. Every pair
still holds a third of its tolerance.

The search bench at typ (`signoff sim signoff/bitra.toml search --corner typ
--samples 0`, on the schematic because the bias has no layout) moves little
on Le's new models. Before is revision bc5b474, after is 09660b1.

.. list-table:: Search bench at typ, code 8 picked in both
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - S21 at the trimmed centre, dB
     - 22.544
     - 22.430
   * - NF, dB
     - 3.360
     - 3.382
   * - S11 from 39 to 41 GHz, worst, dB
     - -13.858
     - -14.451
   * - Trimmed centre, GHz
     - 39.749
     - 39.753


The port tables went stale with Le's redraw
-------------------------------------------
The first clean-clone CI run of this round (revision a294bf5) stopped at
`make check-ports`, because Le had been drawn again to 29.77 pH after the
port tables were written, and stage 1's output admittance carries Le. The
tables and the filter were made again on it (Cpf from 24.8 to 25.1 fF), the
layout and derive.tcl reproduced each other in one round, and the route
table's code-0 path sum that tests/floorplan.test holds moved with it. A
change to any drawn part that sits in a stage now runs `make ports`,
`make filter` and `make layout routes wire-loads` again before CI.


The macro found no landing for p1
---------------------------------
After the bank's balance moved the strap from the fixed Cp's tab down to
the p1 bus from TopMetal1 onto Metal5, `make macro` stopped with "terminal
p1 has no metal6 landing". The only TopMetal1 left on p1 near its label was
the 1.7 um resonator strap to C2, and layout/pins.py finds a landing only
where a 2.7 um square for the TopVia2 stack lies wholly in the net's
TopMetal1 within 5 um of the label, so the macro had nowhere to put the pad
on which L1 lands; p2, drawn as its mirror, had none either. A TopMetal1 pad
of 3 by 2.85 um now stands over the p1 via (layout/filter.tcl), and the
extracted wiring of p1 and p2 rose by 0.1 fF each
(tests/cases/derive/wire_loads.txt).


The parts cannot be placed on the bank as drawn
-----------------------------------------------
The floor plan's bottom bar (113.5 by 40 um) and drop (29.5 by 218 um)
cannot hold the 75.0 by 90.9 um bank. Four plans drawn again around the
cells (scratch copies of layout/floorplan.txt, scripts/floorplan.tcl check,
not kept) all failed, for three reasons. Each bank's feed and p via share
its port corner, so the resonator has one free side, where both stages
land, and an 80 um channel on the other. No PCell marker is under about
100 um (the turn plus 30 um a side), and a paired lead costs Q: L2 on a
25 um lead solved at 73.6 pH and Q 14.4 against 63.5 pH and 16.8
(scripts/inductor_em.py, scratch). derive.tcl refused L1's bench model
15 pH high at every mid-code centre from 39.6 to 40.0 GHz. Not fixed: what
fits is L2 as a solved TopMetal2 strip down the channel, like Le (a scratch
hairpin solved at 51.3 pH and Q 18.4), which the rule that every inductor
is drawn by the kit's generator does not allow.


A strip has no place in the macro's LVS
---------------------------------------
signoff's lvs runs the kit's KLayout deck on a cell that holds an
inductor2, and that deck extracts each drawn PCell as a device from its IND
marker. Le's strip is plain TopMetal2 with no marker, so it would join e1
and e1_dc into one net, and a macro schematic with Le between them cannot
match; scripts/own_extraction.tcl refuses such a part for the same reason.
The fix, not drawn yet: Le, and any other strip, goes into the core as a
route, its two ends one net of the schematic and its solved inductance
inserted by the benches from the route table.


The bank's balance does not hold through the filter's resize
------------------------------------------------------------
The switch scales {1.0 1.16 0.92 0.84} came from derive.tcl --balance 1
before Le was drawn again and the filter sized again. On revision 2ebf19d
the balance gives {1.00 1.24 0.92 0.83}, its imbalance (the sum of the
squared code steps in the network at typ) 0.2347 against 0.2496 for the
committed scales. With those scales the filter was sized again (Cpf 24.76
fF, bitra_w1 11.93 um, bitra_w3 7.99 um), and the layout and derive.tcl
reproduced each other in one round, but the balance on that filter moved
on to {1.03 1.38 0.92 0.83} (0.2487 against 0.2602), so the balance and the
sizing have no common point on a 0.01 step. On the search bench at typ with
its ten samples (signoff sim, extracted core with its routes) the new scales
gave a trimmed centre 0.237 GHz off, 0.401 GHz on sample 8, and a code step
of 0.624 dB/GHz, against 0.250 GHz, 0.381 GHz and 0.57 dB/GHz in the CI run
of revision 6232bd1. The network's imbalance no longer follows the bench's
picks, because what is left is the chain's even tilt, not one bit's loss.
The scales of revision 7a98e0e were kept, and no gate holds the committed
scales to the network's balance: the core's redraw runs the balance again
and the search bench judges it.


The coupling ladder stopped on a corner with no upper mode
----------------------------------------------------------
With Lb and Ld2 coupled by +0.01, no code at fast_cold has an upper mode,
so the sparam bench prints upper_mode_db as
nan and signoff's line of figures prints it as "none". The ladder's reader
of those lines was written before the bench had that figure, refused the
word and stopped `make inductor-coupling` after 27 of its steps (revision
9471382). A figure printed as none now has no value, and a row that binds
on it fails its corner; the ladder binds on rejection, K and abs(Delta),
not on the upper mode (tests/inductor.test, inductor-corner-2.1 and
inductor-corner-5).


Only one pair's clearance could shrink to the default
-----------------------------------------------------
The floor plan's clearances between markers (65 um for Ld2 with Lsh, 55 um
for Ld2 with Lb, 25 um for Ld1 with Lb, Ld2 with L1 and Ld2 with Ld1) came
from the free-space closed form, which overstates the placed couplings. Each
of those five pairs was solved together again with the second part moved
along the line between the markers' centres until 20 um of plane lay
between the markers (scripts/inductor_em.tcl --pairs with --plan on a copy
of layout/floorplan.txt, the coarse group mesh, 1 and 40 GHz, revision
9471382). Against a third of the tolerances of `make inductor-coupling` on
revision c73a349:

- Ld2 with L1: -0.0020 at 40 GHz (-0.0012 at the placed 33 um), within a
  third of 0.01, so the pair now needs only the 20 um default.
- Ld2 with Ld1: -0.0011 (-0.0005 at the placed 42 um), over a third of
  0.003, so it keeps 25 um.
- Ld2 with Lsh: -0.0020 (-0.000015 at the placed 265 um), six times a
  third of 0.001, so it keeps 65 um.
- Ld2 with Lb: the mesh held 15 PEC triangles inside Lb's marker, so the
  solver's own window check refused the solve, and the pair keeps 55 um.
- Ld1 with Lb: gmsh's mesh stopped MFEM at 20 and at 21 um ("STable3D"),
  so the pair keeps 25 um.

The placed floor plan passes its clearance check either way; the lower
need gives the core's redraw room between Ld2 and L1.

Decoupling plates 0.3 um apart on Metal5
----------------------------------------
In stage 2 the Metal5 bottom plate of the vdd decoupling (xcdd, 60 by
14.6 um) stood 0.3 um from those of the cascode base and mirror feed
decouplings (xccas and xcb2, 30 by 30 um) over runs of 30 and 23 um, where
Metal5 lines wider than 10 um that run side by side over more than 10 um
must be 0.6 um apart (Mn.f). The kit's KLayout deck, run with its metaln
table, reports neither slit, nor two separate 30 um squares 0.3 um apart.
The three plates are all vss, so the slit is filled with Metal5 and they
are one plate (layout/stage2.tcl).
