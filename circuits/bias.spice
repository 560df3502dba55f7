* BITRA bias: HBT mirror on rppd, fed from iref
.subckt bitra_bias iref vb1 vb2 vcas vdet vdd vss
* master and beta helper
xqm iref vbm em vss npn13G2 Nx=1
* 2 kohm drops 0.2 V at 100 uA; the stage emitters sit near 0.1 V, and the VBE step of the
* area and current ratios takes up the rest
xrm em vss vss rppd w=1u l=7.5u b=0
xqh vdd iref vbm vss npn13G2 Nx=1
* about 0.45 mA pulls vbm's 7.7 pF down nearly as fast as the helper pulls it up; its base
* current in the helper costs 0.5 % of the stage currents per 0.1 mA at slow_hot (schematic)
xrpd vbm vss vss rppd w=1u l=8.2u b=0
xcbm vbm vss cap_cmim w=20u l=20u
* 6 fF on the helper's base keeps the mirror loop's crossover at 1.6 to 3.2 GHz, below the
* HBTs' excess phase, for 55 degrees of margin or more (schematic, the loop-gain test)
xciref iref vss cap_cmim w=2u l=2u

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
