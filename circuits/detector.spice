* BITRA test-mode detector: emitter follower beside a matched replica
.subckt bitra_detector rf_out det_en vdet det_p det_n vdd vss
* tap and replica dummy
* 9.8 fF gives about 18 mV at 100 mV peak and loads rf_out with about 4 fF
xctap rf_out bd cap_cmim w=2.5u l=2.5u
* same size to vss, so both bases see the same capacitance
xcdum br vss cap_cmim w=2.5u l=2.5u

* base feeds
* Feeding the bases from vdd puts both outputs near 1 V, which keeps the sinks out of saturation.
* 10 kohm barely loads the base at 40 GHz, and its 2.6 mV of base-current drop is common to both sides.
xrbd vdd bd vss rppd w=0.5u l=20u b=0
xrbr vdd br vss rppd w=0.5u l=20u b=0

* follower and replica
* Nx=1 has the smallest base capacitance, and the tap divider loses least
xqd vdd bd det_p vss npn13G2 Nx=1
xqr vdd br det_n vss npn13G2 Nx=1

* output capacitors
* 600 fF is 7 ohm at 40 GHz against 130 ohm of 1/gm, which holds each emitter at RF ground
xcd det_p vss cap_cmim w=20u l=20u
xcr det_n vss cap_cmim w=20u l=20u

* emitter sinks
* Nx=2 on 1 kohm (rppd plus switch) runs at the master's current density, 200 uA each
xqsd det_p vdet ed vss npn13G2 Nx=2
xqsr det_n vdet er vss npn13G2 Nx=2
xred ed sd vss rppd w=1u l=3.26u b=0
xrer er sr vss rppd w=1u l=3.26u b=0

* enable switches
* 8 um gives about 80 ohm on, counted in the 1 kohm
xmd sd det_en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmr sr det_en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* off-state keep-alive
* With the switch open, the diode-connected nmos meets the sink's VBE near 0.4 V and passes 40 to 230 nA over the corners.
* This keeps every HBT clear of the self-heating model's zero-current stall. It carries nothing while the switch is on.
xmkd sd sd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmkr sr sr vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends bitra_detector
