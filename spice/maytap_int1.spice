* MAYTAP integrator 1

.subckt maytap_int1 vdd vss vcm vcmi refp refn ib inp inn x2p x2n x1p x1n o1p o1n
+ p1 p1b p2 p2b p1d p1db p2d p2db a1s a1sb a1z a1zb d1h d1hb d1l d1lb d1z d1zb dk dkb dkz dkzb rst
+ en_a1_0 en_a1_1 en_a1_2 en_a1_3 en_b1_0 en_b1_1 en_b1_2 en_b1_3 en_cb_0 en_cb_1 en_cb_2 en_cb_3
+ trim_0 trim_1 trim_2 trim_3 trim_4

* capacitor network; vgp carries the feedback of x1p, so it is the amplifier's inverting input
xcap vdd vss vcm vcmi refp refn inp inn x2p x2n vgp vgn x1p x1n p1 p2 p1d p1db p2d p2db
+ a1s a1sb a1z a1zb d1h d1hb d1l d1lb d1z d1zb dk dkb dkz dkzb rst
+ en_a1_0 en_a1_1 en_a1_2 en_a1_3 en_b1_0 en_b1_1 en_b1_2 en_b1_3 en_cb_0 en_cb_1 en_cb_2 en_cb_3
+ trim_0 trim_1 trim_2 trim_3 trim_4 maytap_capnet1

* amplifier
* the amplifier outputs leave as o1p and o1n and join x1p and x1n one level up, so a bench can break the loop
xota vdd vss ib vcm p1 p1b p2 p2b vgn vgp o1p o1n maytap_ota

* The cell is drawn and LVS compares it with this netlist, so its wiring loads stay out of it; the benches add
* them from spice/maytap_int1_loads.spice.

.ends maytap_int1
