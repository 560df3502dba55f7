* BITRA stage 1: inductively degenerated cascode
.subckt bitra_stage1 rf_in in_m b1 e1 e1_dc c2 vtank1 vb1 vcas vdd vss
* input DC block, 1.4 pF: 3 ohm at 40 GHz
xcin rf_in in_m cap_cmim w=30u l=30u

* gain pair
* six emitters at 0.9 mA each sit below the fT peak, where NFmin is lowest; with the 30 pH Le
* they show about 36 - j65 ohm at 40 GHz, which the match at in_m brings to 50 ohm
xq1 c1 b1 e1 vss npn13G2 Nx=6
xq2 c2 q2b c1 vss npn13G2 Nx=6

* emitter DC drop for the mirror
* 20 ohm at 5.5 mA is 0.11 V, enough to swamp the mirror's VBE error over temperature
xre1 e1_dc vss vss rppd w=10u l=0.5u b=0
* bypass: 2.4 pF is 1.6 ohm at 40 GHz, well under the 7.5 ohm of Le
xce1 e1_dc vss cap_cmim w=40u l=40u

* cascode base feed and decoupling
xrcas vcas q2b vss rppd w=0.5u l=2u b=0
xccas q2b vss cap_cmim w=30u l=30u

* Lsh return
xcb1 vb1 vss cap_cmim w=30u l=30u

* R1 across the tank sets the filter's source resistance
* 1.5 kohm: with Ld1's Q of 15 and the loss of its return through vtank1 it loads the tank
* to a Q near 10 and keeps the bank coupling near saturation. Its extra gain makes up the
* 0.9 dB at slow_hot that the filter loses to the weaker coupling it is sized to on this tank.
xr1 c2 vtank1 vss rppd w=0.5u l=2.62u b=0

* tank supply
* Ld1 and R1 return to vtank1, which xct1 (4 pF) holds at RF ground beside Q2's collector,
* its plate on the emitter bypass's. xrf1 (10 ohm, 55 mV) feeds it from vdd and damps the
* ring of the local capacitors with the supply pin's inductance near 5 GHz.
xct1 vtank1 vss cap_cmim w=36u l=75u
xrf1 vtank1 vdd vss rppd w=20u l=0.5u b=0
.ends bitra_stage1
