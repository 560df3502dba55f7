* BITRA test-mode detector: emitter follower beside a matched replica
.subckt bitra_detector rf_out det_en vdet det_p det_n vdd vss
* tap and replica dummy
* 35 fF passes 0.77 of rf_out to the follower's base and loads rf_out with about 8 fF.
* The tester's 5 mV minimum must hold with the tone 1 dB low, and a 19 fF tap (0.65 of
* rf_out) left 5.1 mV at -30 dBm at slow_hot, where 6.3 mV is needed.
xctap rf_out bd cap_cmim w=4.7u l=4.7u
* same size to vss, so both bases see the same capacitance
xcdum br vss cap_cmim w=4.7u l=4.7u

* base feeds
* Feeding the bases from vdd puts both outputs near 1 V, which keeps the sinks out of saturation.
* 3.3 kohm barely loads the base at 40 GHz, and its base-current drop is common to both sides.
* The feed and the tap set the base's time constant, about 0.2 ns, which the reading must
* outlast before the read window: with 10 kohm the reading still fell by 0.7 % a half window.
xrbd vdd bd vss rppd w=0.5u l=6.4u b=0
xrbr vdd br vss rppd w=0.5u l=6.4u b=0

* follower and replica, each in two halves for the common centroid
* Nx=1 halves have the smallest base capacitance the split allows, so the tap divider loses least
xqd1 vdd bd det_p vss npn13G2 Nx=1
xqd2 vdd bd det_p vss npn13G2 Nx=1
xqr1 vdd br det_n vss npn13G2 Nx=1
xqr2 vdd br det_n vss npn13G2 Nx=1

* output capacitors
* 600 fF is 7 ohm at 40 GHz against 130 ohm of 1/gm, which holds each emitter at RF ground
xcd det_p vss cap_cmim w=20u l=20u
xcr det_n vss cap_cmim w=20u l=20u

* emitter sinks, two Nx=1 halves a side
* each half on 1.7 kohm, with the shared switch 1 kohm a side, runs at the master's current density, 200 uA a side
xqsd1 det_p vdet ed1 vss npn13G2 Nx=1
xqsd2 det_p vdet ed2 vss npn13G2 Nx=1
xqsr1 det_n vdet er1 vss npn13G2 Nx=1
xqsr2 det_n vdet er2 vss npn13G2 Nx=1
xred1 ed1 sd vss rppd w=0.5u l=3.26u b=0
xred2 ed2 sd vss rppd w=0.5u l=3.26u b=0
xrer1 er1 sr vss rppd w=0.5u l=3.26u b=0
xrer2 er2 sr vss rppd w=0.5u l=3.26u b=0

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
