* BITRA trim bank: fixed Cp and four binary switched branches
.subckt bitra_trim_bank top bot t0 t1 t2 t3 vss
* fixed part of Cp
xcpf top bot cap_cmim w={bitra_cpf_w} l={bitra_cpf_w}

* binary branches: a unit group on each side of the switch
* bits 1 to 3 have their own unit sides, which derive.tcl sets so that every step is near binary,
* and their own finger widths, which balance every bit's loss of coupling
* the caps keep both switch junctions off the ports, so an open branch loads each port with less than its own unit
xcut0 top x0 cap_cmim w={bitra_cu_w} l={bitra_cu_w} m=1
xsw0 x0 y0 t0 vss bitra_trim_switch fingers=1 finger={bitra_w0}
xcub0 y0 bot cap_cmim w={bitra_cu_w} l={bitra_cu_w} m=1
xcut1 top x1 cap_cmim w={bitra_cu1_w} l={bitra_cu1_w} m=2
xsw1 x1 y1 t1 vss bitra_trim_switch fingers=2 finger={bitra_w1}
xcub1 y1 bot cap_cmim w={bitra_cu1_w} l={bitra_cu1_w} m=2
xcut2 top x2 cap_cmim w={bitra_cu2_w} l={bitra_cu2_w} m=4
xsw2 x2 y2 t2 vss bitra_trim_switch fingers=4 finger={bitra_w2}
xcub2 y2 bot cap_cmim w={bitra_cu2_w} l={bitra_cu2_w} m=4
xcut3 top x3 cap_cmim w={bitra_cu3_w} l={bitra_cu3_w} m=8
xsw3 x3 y3 t3 vss bitra_trim_switch fingers=8 finger={bitra_w3}
xcub3 y3 bot cap_cmim w={bitra_cu3_w} l={bitra_cu3_w} m=8

* switch node bias to vss
* 10 kohm: 1.6 ns with the MSB branch capacitance at typ, so a code change settles within
* the tester's wait, and still about 100 times the MSB branch impedance at 40 GHz
xrhx0 x0 vss vss rhigh w=0.5u l=3u b=0
xrhy0 y0 vss vss rhigh w=0.5u l=3u b=0
xrhx1 x1 vss vss rhigh w=0.5u l=3u b=0
xrhy1 y1 vss vss rhigh w=0.5u l=3u b=0
xrhx2 x2 vss vss rhigh w=0.5u l=3u b=0
xrhy2 y2 vss vss rhigh w=0.5u l=3u b=0
xrhx3 x3 vss vss rhigh w=0.5u l=3u b=0
xrhy3 y3 vss vss rhigh w=0.5u l=3u b=0
.ends bitra_trim_bank

* One bank switch of a number of fingers, each finger wide, with its gate feed
.subckt bitra_trim_switch x y t vss fingers=1 finger={bitra_w0}
* minimum length for the lowest on-resistance
* junction areas for 0.34 um end and 0.38 um shared diffusions: one finger has two ends,
* an even count has both ends on the source
xm x g y vss sg13_lv_nmos w={fingers*finger} l=0.13u ng={fingers}
+ as={fingers == 1 ? finger*0.34u : finger*(0.68u + (fingers/2 - 1)*0.38u)}
+ ad={fingers == 1 ? finger*0.34u : finger*fingers*0.19u}
+ ps={fingers == 1 ? 2*(finger + 0.34u) : 2*(finger*(fingers/2 + 1) + 0.68u + (fingers/2 - 1)*0.38u)}
+ pd={fingers == 1 ? 2*(finger + 0.34u) : fingers*(finger + 0.38u)}

* gate feed
* The trim lines are shared by both banks and by buffers of a few hundred ohm, so
* each switch gets its own RC: 2 kohm, and 10 fF of cap_cmim per um of gate, about
* ten times the gate's own capacitance, hold the gate at AC ground and keep RF off
* the lines, which otherwise make a second path and a notch near 44 GHz.
xrg t g vss rppd w=0.5u l=3.6u b=0
xcg g vss cap_cmim w={sqrt(fingers*finger*1e6*10/1.5)*1u} l={sqrt(fingers*finger*1e6*10/1.5)*1u}
.ends bitra_trim_switch
