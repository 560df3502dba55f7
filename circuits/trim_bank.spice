* BITRA trim bank: fixed Cp and four binary switched branches
.subckt bitra_trim_bank top bot t0 t1 t2 t3 vss
* fixed part of Cp
xcpf top bot cap_cmim w={bitra_cpf_w} l={bitra_cpf_w}

* binary branches: a unit group on each side of the switch
* the caps keep both switch junctions off the ports, so an open branch loads each port with less than its own unit
xcut0 top x0 cap_cmim w={bitra_cu_w} l={bitra_cu_w} m=1
xcub0 y0 bot cap_cmim w={bitra_cu_w} l={bitra_cu_w} m=1
xcut1 top x1 cap_cmim w={bitra_cu_w} l={bitra_cu_w} m=2
xcub1 y1 bot cap_cmim w={bitra_cu_w} l={bitra_cu_w} m=2
xcut2 top x2 cap_cmim w={bitra_cu_w} l={bitra_cu_w} m=4
xcub2 y2 bot cap_cmim w={bitra_cu_w} l={bitra_cu_w} m=4
xcut3 top x3 cap_cmim w={bitra_cu_w} l={bitra_cu_w} m=8
xcub3 y3 bot cap_cmim w={bitra_cu_w} l={bitra_cu_w} m=8

* switches at minimum length, one bitra_w0 finger per unit
* junction areas for 0.34 um end and 0.38 um shared diffusions
xm0 x0 g0 y0 vss sg13_lv_nmos w={bitra_w0} l=0.13u ng=1
+ as={bitra_w0*0.34u} ad={bitra_w0*0.34u} ps={2*(bitra_w0+0.34u)} pd={2*(bitra_w0+0.34u)}
xm1 x1 g1 y1 vss sg13_lv_nmos w={2*bitra_w0} l=0.13u ng=2
+ as={bitra_w0*0.68u} ad={bitra_w0*0.38u} ps={2*(2*bitra_w0+0.68u)} pd={2*(bitra_w0+0.38u)}
xm2 x2 g2 y2 vss sg13_lv_nmos w={4*bitra_w0} l=0.13u ng=4
+ as={bitra_w0*1.06u} ad={bitra_w0*0.76u} ps={2*(3*bitra_w0+0.68u+0.38u)} pd={4*(bitra_w0+0.38u)}
xm3 x3 g3 y3 vss sg13_lv_nmos w={8*bitra_w0} l=0.13u ng=8
+ as={bitra_w0*1.82u} ad={bitra_w0*1.52u} ps={2*(5*bitra_w0+0.68u+3*0.38u)} pd={8*(bitra_w0+0.38u)}

* gate feeds
* The trim lines are shared by both banks and by buffers of a few hundred ohm, so
* each bank's gates get their own RC: 2 kohm and 0.6 pF hold them at AC ground and
* keep RF off the lines, which otherwise make a second path and a notch near 44 GHz.
xrg0 t0 g0 vss rppd w=0.5u l=3.6u b=0
xrg1 t1 g1 vss rppd w=0.5u l=3.6u b=0
xrg2 t2 g2 vss rppd w=0.5u l=3.6u b=0
xrg3 t3 g3 vss rppd w=0.5u l=3.6u b=0
xcg0 g0 vss cap_cmim w=20u l=20u
xcg1 g1 vss cap_cmim w=20u l=20u
xcg2 g2 vss cap_cmim w=20u l=20u
xcg3 g3 vss cap_cmim w=20u l=20u

* switch node bias to vss
* 10 kohm: under 2 ns with the branch capacitance, so a code change settles fast, and still
* more than 100 times the branch impedance at 40 GHz
xrhx0 x0 vss vss rhigh w=0.5u l=3u b=0
xrhy0 y0 vss vss rhigh w=0.5u l=3u b=0
xrhx1 x1 vss vss rhigh w=0.5u l=3u b=0
xrhy1 y1 vss vss rhigh w=0.5u l=3u b=0
xrhx2 x2 vss vss rhigh w=0.5u l=3u b=0
xrhy2 y2 vss vss rhigh w=0.5u l=3u b=0
xrhx3 x3 vss vss rhigh w=0.5u l=3u b=0
xrhy3 y3 vss vss rhigh w=0.5u l=3u b=0
.ends bitra_trim_bank
