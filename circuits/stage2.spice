* BITRA stage 2: cascode with an inductive load
.subckt bitra_stage2 b vb2 c4 vtank2 rf_out vcas vdd vss
* R2 feeds the base from the mirror and loads the filter's output port
* 295 ohm takes back about half of Q3's input conductance, which is negative in the
* band (about -6.7 mS at 40 GHz and typ)
xr2 b vb2 vss rppd w=1u l=0.88u b=0
xcb2 vb2 vss cap_cmim w=30u l=30u

* gain pair, 7 mA
xq3 c3 b e3 vss npn13G2 Nx=6
xq4 c4 q4b c3 vss npn13G2 Nx=6

* emitter DC drop and bypass
* 14.4 ohm at 7 mA matches the 0.1 V of stage 1, so both stages hang on the one mirror
xre3 e3 vss vss rppd w=14u l=0.51u b=0
xce3 e3 vss cap_cmim w=40u l=40u

* cascode base feed and decoupling
xrcas vcas q4b vss rppd w=0.5u l=2u b=0
* 100 ohm in series with the decoupling damps the output above 90 GHz, where the
* inductance of Q3's base line and Q4's base return would otherwise turn the
* output resistance negative at fast_cold
xrbs q4b q4d vss rppd w=2u l=0.5u b=0
xccas q4d vss cap_cmim w=30u l=30u

* output DC block and match
* 78 fF in series taps the 50 ohm load up to about 100 ohm across the tank
xcout c4 rf_out cap_cmim w=7.15u l=7.15u

* tank tuning
* 10 fF at c4 takes the tank from about 50 to about 47 GHz, so stage 2's gain lifts
* the chain's upper mode near 45 GHz less. A larger cap holds the mode further down
* but tilts the chain's peak across the codes and moves the trimmed centre off 40 GHz.
xctune c4 vss cap_cmim w=2.6u l=2.6u

* tank supply, as in stage 1: 3 pF and 10 ohm, 70 mV of Q4's VCE
xct2 vtank2 vss cap_cmim w=40u l=50u
xrf2 vtank2 vdd vss rppd w=20u l=0.5u b=0

* vdd decoupling for the detector and the bias, under the detector's supply pin
xcdd vdd vss cap_cmim w=60u l=14.6u
.ends bitra_stage2
