* BITRA bench reference: the chip's PMOS current source on its supply
* The bench's ideal current into set runs a diode-connected PMOS on master, and
* its twin on supply delivers the same current at out. Both pins are the chip's
* supply; the power bench feeds master apart to leave the bench's own branch out
* of the macro's power. 20 um by 1 um loses about 5 % at 0.3 V across it and has
* about 250 kohm of output resistance at typ.
.subckt bitra_reference out set supply master
xmset set set master master sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmout out set supply supply sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
.ends bitra_reference
