* MAYTAP integrator 2

.subckt maytap_int2 vdd vss vcm vcmi refp refn ib x1p x1n x2p x2n
+ p1 p1b p2 p2b p1d p1db p2d p2db d2h d2hb d2l d2lb d2z d2zb rst
+ en_cg_0 en_cg_1 en_cg_2 en_cg_3 en_b2_0 en_b2_1 en_b2_2 en_b2_3

* capacitor network; vgp carries the feedback of x2p, so it is the amplifier's inverting input
xcap vdd vss vcm vcmi refp refn x1p x1n vgp vgn x2p x2n p1 p2 p1d p1db p2d p2db
+ d2h d2hb d2l d2lb d2z d2zb rst
+ en_cg_0 en_cg_1 en_cg_2 en_cg_3 en_b2_0 en_b2_1 en_b2_2 en_b2_3 maytap_capnet2

* amplifier
xota vdd vss ib vcm p1 p1b p2 p2b vgn vgp x2p x2n maytap_ota

* estimated wire loads
cwvgp vgp vss 8f
cwvgn vgn vss 8f
cwx2p x2p vss 30f
cwx2n x2n vss 30f

.ends maytap_int2
