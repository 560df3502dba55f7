* BITRA bias: regulated HBT mirror on rppd, fed from iref
.subckt bitra_bias iref vb1 vb2 vcas vdet vdd vss
* master
* 2 kohm drops 0.2 V at 100 uA; the stage emitters sit near 0.1 V, and the VBE step of the
* area and current ratios takes up the rest
xqm iref bm em vss npn13G2 Nx=1
xrm em vss vss rppd w=1u l=7.5u b=0
* 10 kohm in the base copies part of the stages' base-feed drop. It lifts vbm most where beta
* is lowest, which keeps stage 2 clear of the low end of its budget at slow_hot.
xrmb vbm bm vss rppd w=0.5u l=19u b=0

* output device and pull-down
* The PMOS carries every base current on vbm from vdd, so the reference feeds the master alone.
* 0.4 mA in the pull-down keeps it far from cut-off, and a falling step does not slew.
xmp vbm gate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* The tap at 94 % of vbm is the pair's reference. It tracks the master's own VBE, so the
* collector sits about 60 mV below the base and 0.69 V or more below vdd at every corner.
xrpt vbm vref vss rppd w=2u l=0.9u b=0
xrpb vref vss vss rppd w=2u l=17.5u b=0
xcbm vbm vss cap_cmim w=20u l=20u

* error amplifier
xqa gate iref tail vss npn13G2 Nx=1
xqb load vref tail vss npn13G2 Nx=1
xrt tail vss vss rppd w=1u l=6.5u b=0
xma load load vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmb gate load vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* compensation
* Cc integrates the error current, so iref is a virtual ground and the loop hardly sees the
* reference's output resistance. The tap returns vbm to the pair in proportion, which gives
* the loop its zero without putting one in the step response. 1 kohm outweighs the pair's
* 1/gm feedthrough. Crossover 73 to 128 MHz with 78 degrees or more (schematic).
xrz gate comp vss rppd w=1u l=3.8u b=0
xcc comp iref cap_cmim w=28u l=28u

* isolated feeds to the two stages and the detector
xriso1 vbm vb1 vss rppd w=1u l=0.5u b=0
xriso2 vbm vb2 vss rppd w=1u l=0.5u b=0
xriso3 vbm vdet vss rppd w=1u l=0.5u b=0

* cascode base: a diode plus an rppd drop, fed from vdd
* the diode tracks VBE of Q2 and Q4, so VCE of Q1 and Q3 stays near 0.67 V at typical and
* above 0.5 V at slow_cold
xrtop vdd vcas vss rppd w=1u l=2.84u b=0
xrc vcas dc1 vss rppd w=0.5u l=11.4u b=0
xqc dc1 dc1 vss vss npn13G2 Nx=1
xccas vcas vss cap_cmim w=20u l=20u
.ends bitra_bias
