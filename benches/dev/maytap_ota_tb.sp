MAYTAP OTA testbench

.include ../../build/dev/corner.spice
.include ../../build/dev/maytap_cells.spice
.param vdm=0 idm=0 vcm_inj=0 icm_inj=0 out_target=0
* Give the capacitor-only nodes of a frozen switch state a DC path. At 1 TOhm it loads nothing above 10 kHz.
.option rshunt=1e12

* supplies and references
vdd vdd 0 {vdd}
vhi vhi 0 {vdd}
vlo vlo 0 0
vcmsrc vcmsrc 0 0.9
vcmisrc vcmisrc 0 0.55
vcmref cmref 0 0.9
rcmref cmref cmr 20
vcmiref cmiref 0 0.55
rcmiref cmiref cmir 20

* reference tie for the common-mode injection
rref tref 0 sky130_fd_pr__res_generic_m1 W=1 L=1 m=1
itie 0 tref dc 0 ac 1

* The differential loop is broken at the outputs, and the common-mode loop across the metal tie between
* cmfb and ctrl. There a 1 A current pair stands for a series source of the tie resistance, which rref gives.
* The 1 TH inductors and the tanh sources only set the operating point that the switched CMFB and the
* reset would hold, and are open from a few hertz up. The switched integrators start from .ic values and
* find their own common modes during the reset cycles.

* i1 integrating, p2 high
iref_i1integ vdd bref_i1integ 10u
xmref_i1integ bref_i1integ bref_i1integ 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmir_i1integ ib_i1integ bref_i1integ 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rcm_i1integ vcmsrc cm_i1integ 20k
ccm_i1integ cm_i1integ 0 10p
xi1integ vdd 0 ib_i1integ cm_i1integ vlo vhi vhi vlo gp_i1integ gn_i1integ op_i1integ on_i1integ maytap_ota
vbp_i1integ lp_i1integ op_i1integ dc 0 ac {vdm}
vbn_i1integ ln_i1integ on_i1integ dc 0 ac {-vdm}
ibp_i1integ 0 op_i1integ dc 0 ac {idm}
ibn_i1integ 0 on_i1integ dc 0 ac {-idm}
icx_i1integ 0 xi1integ.ctrl dc 0 ac {vcm_inj}
icy_i1integ xi1integ.cmfb 0 dc 0 ac {vcm_inj}
icz_i1integ 0 xi1integ.cmfb dc 0 ac {icm_inj}
bh_i1integ h_i1integ 0 v = 0.35 + 0.35*(1 + tanh(1e3*((v(op_i1integ) + v(on_i1integ))/2 - 0.9)))
lh_i1integ h_i1integ xi1integ.ctrl 1e12
lgp_i1integ gp_i1integ vcmisrc 1e12
lgn_i1integ gn_i1integ vcmisrc 1e12
.nodeset v(op_i1integ)=0.9 v(on_i1integ)=0.9 v(xi1integ.ctrl)=0.68 v(xi1integ.cmfb)=0.68
xcfp_i1integ gn_i1integ lp_i1integ sky130_fd_pr__cap_mim_m3_1 W=25.83 L=25.83
xcfn_i1integ gp_i1integ ln_i1integ sky130_fd_pr__cap_mim_m3_1 W=25.83 L=25.83
xcip_i1integ gp_i1integ vcmsrc sky130_fd_pr__cap_mim_m3_1 W=34.49 L=34.49
xcin_i1integ gn_i1integ vcmsrc sky130_fd_pr__cap_mim_m3_1 W=34.49 L=34.49
xclp_i1integ lp_i1integ vcmsrc sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
xcln_i1integ ln_i1integ vcmsrc sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24

* i1 holding, p1 high
iref_i1hold vdd bref_i1hold 10u
xmref_i1hold bref_i1hold bref_i1hold 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmir_i1hold ib_i1hold bref_i1hold 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rcm_i1hold vcmsrc cm_i1hold 20k
ccm_i1hold cm_i1hold 0 10p
xi1hold vdd 0 ib_i1hold cm_i1hold vhi vlo vlo vhi gp_i1hold gn_i1hold op_i1hold on_i1hold maytap_ota
vbp_i1hold lp_i1hold op_i1hold dc 0 ac {vdm}
vbn_i1hold ln_i1hold on_i1hold dc 0 ac {-vdm}
ibp_i1hold 0 op_i1hold dc 0 ac {idm}
ibn_i1hold 0 on_i1hold dc 0 ac {-idm}
icx_i1hold 0 xi1hold.ctrl dc 0 ac {vcm_inj}
icy_i1hold xi1hold.cmfb 0 dc 0 ac {vcm_inj}
icz_i1hold 0 xi1hold.cmfb dc 0 ac {icm_inj}
bh_i1hold h_i1hold 0 v = 0.35 + 0.35*(1 + tanh(1e3*((v(op_i1hold) + v(on_i1hold))/2 - 0.9)))
lh_i1hold h_i1hold xi1hold.ctrl 1e12
lgp_i1hold gp_i1hold vcmisrc 1e12
lgn_i1hold gn_i1hold vcmisrc 1e12
.nodeset v(op_i1hold)=0.9 v(on_i1hold)=0.9 v(xi1hold.ctrl)=0.68 v(xi1hold.cmfb)=0.68
xcfp_i1hold gn_i1hold lp_i1hold sky130_fd_pr__cap_mim_m3_1 W=25.83 L=25.83
xcfn_i1hold gp_i1hold ln_i1hold sky130_fd_pr__cap_mim_m3_1 W=25.83 L=25.83
cpp_i1hold gp_i1hold 0 0.2p
cpn_i1hold gn_i1hold 0 0.2p
clp_i1hold lp_i1hold 0 0.1p
cln_i1hold ln_i1hold 0 0.1p

* i1 in reset, p1 high
iref_i1reset vdd bref_i1reset 10u
xmref_i1reset bref_i1reset bref_i1reset 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmir_i1reset ib_i1reset bref_i1reset 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rcm_i1reset vcmsrc cm_i1reset 20k
ccm_i1reset cm_i1reset 0 10p
xi1reset vdd 0 ib_i1reset cm_i1reset vhi vlo vlo vhi gp_i1reset gn_i1reset op_i1reset on_i1reset maytap_ota
vbp_i1reset lp_i1reset op_i1reset dc 0 ac {vdm}
vbn_i1reset ln_i1reset on_i1reset dc 0 ac {-vdm}
ibp_i1reset 0 op_i1reset dc 0 ac {idm}
ibn_i1reset 0 on_i1reset dc 0 ac {-idm}
icx_i1reset 0 xi1reset.ctrl dc 0 ac {vcm_inj}
icy_i1reset xi1reset.cmfb 0 dc 0 ac {vcm_inj}
icz_i1reset 0 xi1reset.cmfb dc 0 ac {icm_inj}
bh_i1reset h_i1reset 0 v = 0.35 + 0.35*(1 + tanh(1e3*((v(op_i1reset) + v(on_i1reset))/2 - 0.9)))
lh_i1reset h_i1reset xi1reset.ctrl 1e12
lgp_i1reset gp_i1reset vcmisrc 1e12
lgn_i1reset gn_i1reset vcmisrc 1e12
.nodeset v(op_i1reset)=0.9 v(on_i1reset)=0.9 v(xi1reset.ctrl)=0.68 v(xi1reset.cmfb)=0.68
xcfp_i1reset gn_i1reset lp_i1reset sky130_fd_pr__cap_mim_m3_1 W=25.83 L=25.83
xcfn_i1reset gp_i1reset ln_i1reset sky130_fd_pr__cap_mim_m3_1 W=25.83 L=25.83
cpp_i1reset gp_i1reset 0 0.2p
cpn_i1reset gn_i1reset 0 0.2p
clp_i1reset lp_i1reset 0 0.1p
cln_i1reset ln_i1reset 0 0.1p
xro_i1resetn lp_i1reset vhi ln_i1reset 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xro_i1resetp lp_i1reset 0 ln_i1reset vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xri_i1reset gp_i1reset vhi gn_i1reset 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* i2 integrating, p1 high
iref_i2integ vdd bref_i2integ 7.5u
xmref_i2integ bref_i2integ bref_i2integ 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmir_i2integ ib_i2integ bref_i2integ 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rcm_i2integ vcmsrc cm_i2integ 20k
ccm_i2integ cm_i2integ 0 10p
xi2integ vdd 0 ib_i2integ cm_i2integ vhi vlo vlo vhi gp_i2integ gn_i2integ op_i2integ on_i2integ maytap_ota
vbp_i2integ lp_i2integ op_i2integ dc 0 ac {vdm}
vbn_i2integ ln_i2integ on_i2integ dc 0 ac {-vdm}
ibp_i2integ 0 op_i2integ dc 0 ac {idm}
ibn_i2integ 0 on_i2integ dc 0 ac {-idm}
icx_i2integ 0 xi2integ.ctrl dc 0 ac {vcm_inj}
icy_i2integ xi2integ.cmfb 0 dc 0 ac {vcm_inj}
icz_i2integ 0 xi2integ.cmfb dc 0 ac {icm_inj}
bh_i2integ h_i2integ 0 v = 0.35 + 0.35*(1 + tanh(1e3*((v(op_i2integ) + v(on_i2integ))/2 - 0.9)))
lh_i2integ h_i2integ xi2integ.ctrl 1e12
lgp_i2integ gp_i2integ vcmisrc 1e12
lgn_i2integ gn_i2integ vcmisrc 1e12
.nodeset v(op_i2integ)=0.9 v(on_i2integ)=0.9 v(xi2integ.ctrl)=0.68 v(xi2integ.cmfb)=0.68
xcfp_i2integ gn_i2integ lp_i2integ sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
xcfn_i2integ gp_i2integ ln_i2integ sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
xcip_i2integ gp_i2integ vcmsrc sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
xcin_i2integ gn_i2integ vcmsrc sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
xclp_i2integ lp_i2integ vcmsrc sky130_fd_pr__cap_mim_m3_1 W=28.13 L=28.13
xcln_i2integ ln_i2integ vcmsrc sky130_fd_pr__cap_mim_m3_1 W=28.13 L=28.13
ccp_i2integ lp_i2integ 0 20f
ccn_i2integ ln_i2integ 0 20f

* i2 holding, p2 high
iref_i2hold vdd bref_i2hold 7.5u
xmref_i2hold bref_i2hold bref_i2hold 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmir_i2hold ib_i2hold bref_i2hold 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rcm_i2hold vcmsrc cm_i2hold 20k
ccm_i2hold cm_i2hold 0 10p
xi2hold vdd 0 ib_i2hold cm_i2hold vlo vhi vhi vlo gp_i2hold gn_i2hold op_i2hold on_i2hold maytap_ota
vbp_i2hold lp_i2hold op_i2hold dc 0 ac {vdm}
vbn_i2hold ln_i2hold on_i2hold dc 0 ac {-vdm}
ibp_i2hold 0 op_i2hold dc 0 ac {idm}
ibn_i2hold 0 on_i2hold dc 0 ac {-idm}
icx_i2hold 0 xi2hold.ctrl dc 0 ac {vcm_inj}
icy_i2hold xi2hold.cmfb 0 dc 0 ac {vcm_inj}
icz_i2hold 0 xi2hold.cmfb dc 0 ac {icm_inj}
bh_i2hold h_i2hold 0 v = 0.35 + 0.35*(1 + tanh(1e3*((v(op_i2hold) + v(on_i2hold))/2 - 0.9)))
lh_i2hold h_i2hold xi2hold.ctrl 1e12
lgp_i2hold gp_i2hold vcmisrc 1e12
lgn_i2hold gn_i2hold vcmisrc 1e12
.nodeset v(op_i2hold)=0.9 v(on_i2hold)=0.9 v(xi2hold.ctrl)=0.68 v(xi2hold.cmfb)=0.68
xcfp_i2hold gn_i2hold lp_i2hold sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
xcfn_i2hold gp_i2hold ln_i2hold sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
cpp_i2hold gp_i2hold 0 0.2p
cpn_i2hold gn_i2hold 0 0.2p
clp_i2hold lp_i2hold 0 0.1p
cln_i2hold ln_i2hold 0 0.1p

* i2 in reset, p2 high
iref_i2reset vdd bref_i2reset 7.5u
xmref_i2reset bref_i2reset bref_i2reset 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmir_i2reset ib_i2reset bref_i2reset 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rcm_i2reset vcmsrc cm_i2reset 20k
ccm_i2reset cm_i2reset 0 10p
xi2reset vdd 0 ib_i2reset cm_i2reset vlo vhi vhi vlo gp_i2reset gn_i2reset op_i2reset on_i2reset maytap_ota
vbp_i2reset lp_i2reset op_i2reset dc 0 ac {vdm}
vbn_i2reset ln_i2reset on_i2reset dc 0 ac {-vdm}
ibp_i2reset 0 op_i2reset dc 0 ac {idm}
ibn_i2reset 0 on_i2reset dc 0 ac {-idm}
icx_i2reset 0 xi2reset.ctrl dc 0 ac {vcm_inj}
icy_i2reset xi2reset.cmfb 0 dc 0 ac {vcm_inj}
icz_i2reset 0 xi2reset.cmfb dc 0 ac {icm_inj}
bh_i2reset h_i2reset 0 v = 0.35 + 0.35*(1 + tanh(1e3*((v(op_i2reset) + v(on_i2reset))/2 - 0.9)))
lh_i2reset h_i2reset xi2reset.ctrl 1e12
lgp_i2reset gp_i2reset vcmisrc 1e12
lgn_i2reset gn_i2reset vcmisrc 1e12
.nodeset v(op_i2reset)=0.9 v(on_i2reset)=0.9 v(xi2reset.ctrl)=0.68 v(xi2reset.cmfb)=0.68
xcfp_i2reset gn_i2reset lp_i2reset sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
xcfn_i2reset gp_i2reset ln_i2reset sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
cpp_i2reset gp_i2reset 0 0.2p
cpn_i2reset gn_i2reset 0 0.2p
clp_i2reset lp_i2reset 0 0.1p
cln_i2reset ln_i2reset 0 0.1p
xro_i2resetn lp_i2reset vhi ln_i2reset 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xro_i2resetp lp_i2reset 0 ln_i2reset vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xri_i2reset gp_i2reset vhi gn_i2reset 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* i1 open loop
iref_i1gain vdd bref_i1gain 10u
xmref_i1gain bref_i1gain bref_i1gain 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmir_i1gain ib_i1gain bref_i1gain 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rcm_i1gain vcmsrc cm_i1gain 20k
ccm_i1gain cm_i1gain 0 10p
xi1gain vdd 0 ib_i1gain cm_i1gain vhi vlo vlo vhi gp_i1gain gn_i1gain op_i1gain on_i1gain maytap_ota
vgp_i1gain gp_i1gain dp_i1gain dc 0 ac 0.5
vgn_i1gain gn_i1gain dn_i1gain dc 0 ac -0.5
edp_i1gain dp_i1gain vcmisrc hs_i1gain 0 0.5
edn_i1gain dn_i1gain vcmisrc hs_i1gain 0 -0.5
bs_i1gain s_i1gain 0 v = {out_target} - v(op_i1gain) + v(on_i1gain)
ls_i1gain s_i1gain hs_i1gain 1e16
bh_i1gain h_i1gain 0 v = 0.35 + 0.35*(1 + tanh(1e3*((v(op_i1gain) + v(on_i1gain))/2 - 0.9)))
lh_i1gain h_i1gain xi1gain.ctrl 1e12
.nodeset v(op_i1gain)={0.9 + out_target/2} v(on_i1gain)={0.9 - out_target/2} v(xi1gain.ctrl)=0.68 v(xi1gain.cmfb)=0.68
xclp_i1gain op_i1gain vcmsrc sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
xcln_i1gain on_i1gain vcmsrc sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* i2 open loop
iref_i2gain vdd bref_i2gain 7.5u
xmref_i2gain bref_i2gain bref_i2gain 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmir_i2gain ib_i2gain bref_i2gain 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rcm_i2gain vcmsrc cm_i2gain 20k
ccm_i2gain cm_i2gain 0 10p
xi2gain vdd 0 ib_i2gain cm_i2gain vhi vlo vlo vhi gp_i2gain gn_i2gain op_i2gain on_i2gain maytap_ota
vgp_i2gain gp_i2gain dp_i2gain dc 0 ac 0.5
vgn_i2gain gn_i2gain dn_i2gain dc 0 ac -0.5
edp_i2gain dp_i2gain vcmisrc hs_i2gain 0 0.5
edn_i2gain dn_i2gain vcmisrc hs_i2gain 0 -0.5
bs_i2gain s_i2gain 0 v = {out_target} - v(op_i2gain) + v(on_i2gain)
ls_i2gain s_i2gain hs_i2gain 1e16
bh_i2gain h_i2gain 0 v = 0.35 + 0.35*(1 + tanh(1e3*((v(op_i2gain) + v(on_i2gain))/2 - 0.9)))
lh_i2gain h_i2gain xi2gain.ctrl 1e12
.nodeset v(op_i2gain)={0.9 + out_target/2} v(on_i2gain)={0.9 - out_target/2} v(xi2gain.ctrl)=0.68 v(xi2gain.cmfb)=0.68
xclp_i2gain op_i2gain vcmsrc sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
xcln_i2gain on_i2gain vcmsrc sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* clocks and reset, 50 Ohm and 1 ns edges
vp1 p1s 0 pwl(0.0n 0 2.5n 0 3.5n {vdd} 121.5n {vdd} 122.5n 0 252.5n 0 253.5n {vdd} 371.5n {vdd} 372.5n 0 502.5n 0 503.5n {vdd} 621.5n {vdd} 622.5n 0 752.5n 0 753.5n {vdd} 871.5n {vdd} 872.5n 0 1002.5n 0 1003.5n {vdd} 1121.5n {vdd} 1122.5n 0 1252.5n 0 1253.5n {vdd} 1371.5n {vdd} 1372.5n 0 1502.5n 0 1503.5n {vdd} 1621.5n {vdd} 1622.5n 0 1752.5n 0 1753.5n {vdd} 1871.5n {vdd} 1872.5n 0 2002.5n 0 2003.5n {vdd} 2121.5n {vdd} 2122.5n 0 2252.5n 0 2253.5n {vdd} 2371.5n {vdd} 2372.5n 0 2502.5n 0 2503.5n {vdd} 2621.5n {vdd} 2622.5n 0 2752.5n 0 2753.5n {vdd} 2871.5n {vdd} 2872.5n 0 3483.5n 0 3484.5n {vdd} 3602.5n {vdd} 3603.5n 0 4214.5n 0 4215.5n {vdd} 4333.5n {vdd} 4334.5n 0 4945.5n 0 4946.5n {vdd} 5064.5n {vdd} 5065.5n 0)
rp1 p1s p1 50
vp1b p1bs 0 pwl(0.0n {vdd} 2.5n {vdd} 3.5n 0 121.5n 0 122.5n {vdd} 252.5n {vdd} 253.5n 0 371.5n 0 372.5n {vdd} 502.5n {vdd} 503.5n 0 621.5n 0 622.5n {vdd} 752.5n {vdd} 753.5n 0 871.5n 0 872.5n {vdd} 1002.5n {vdd} 1003.5n 0 1121.5n 0 1122.5n {vdd} 1252.5n {vdd} 1253.5n 0 1371.5n 0 1372.5n {vdd} 1502.5n {vdd} 1503.5n 0 1621.5n 0 1622.5n {vdd} 1752.5n {vdd} 1753.5n 0 1871.5n 0 1872.5n {vdd} 2002.5n {vdd} 2003.5n 0 2121.5n 0 2122.5n {vdd} 2252.5n {vdd} 2253.5n 0 2371.5n 0 2372.5n {vdd} 2502.5n {vdd} 2503.5n 0 2621.5n 0 2622.5n {vdd} 2752.5n {vdd} 2753.5n 0 2871.5n 0 2872.5n {vdd} 3483.5n {vdd} 3484.5n 0 3602.5n 0 3603.5n {vdd} 4214.5n {vdd} 4215.5n 0 4333.5n 0 4334.5n {vdd} 4945.5n {vdd} 4946.5n 0 5064.5n 0 5065.5n {vdd})
rp1b p1bs p1b 50
vp2 p2s 0 pwl(0.0n 0 127.5n 0 128.5n {vdd} 246.5n {vdd} 247.5n 0 377.5n 0 378.5n {vdd} 496.5n {vdd} 497.5n 0 627.5n 0 628.5n {vdd} 746.5n {vdd} 747.5n 0 877.5n 0 878.5n {vdd} 996.5n {vdd} 997.5n 0 1127.5n 0 1128.5n {vdd} 1246.5n {vdd} 1247.5n 0 1377.5n 0 1378.5n {vdd} 1496.5n {vdd} 1497.5n 0 1627.5n 0 1628.5n {vdd} 1746.5n {vdd} 1747.5n 0 1877.5n 0 1878.5n {vdd} 1996.5n {vdd} 1997.5n 0 2127.5n 0 2128.5n {vdd} 2246.5n {vdd} 2247.5n 0 2377.5n 0 2378.5n {vdd} 2496.5n {vdd} 2497.5n 0 2627.5n 0 2628.5n {vdd} 2746.5n {vdd} 2747.5n 0 2877.5n 0 2878.5n {vdd} 3477.5n {vdd} 3478.5n 0 3608.5n 0 3609.5n {vdd} 4208.5n {vdd} 4209.5n 0 4339.5n 0 4340.5n {vdd} 4939.5n {vdd} 4940.5n 0 5070.5n 0 5071.5n {vdd} 5670.5n {vdd} 5671.5n 0)
rp2 p2s p2 50
vp2b p2bs 0 pwl(0.0n {vdd} 127.5n {vdd} 128.5n 0 246.5n 0 247.5n {vdd} 377.5n {vdd} 378.5n 0 496.5n 0 497.5n {vdd} 627.5n {vdd} 628.5n 0 746.5n 0 747.5n {vdd} 877.5n {vdd} 878.5n 0 996.5n 0 997.5n {vdd} 1127.5n {vdd} 1128.5n 0 1246.5n 0 1247.5n {vdd} 1377.5n {vdd} 1378.5n 0 1496.5n 0 1497.5n {vdd} 1627.5n {vdd} 1628.5n 0 1746.5n 0 1747.5n {vdd} 1877.5n {vdd} 1878.5n 0 1996.5n 0 1997.5n {vdd} 2127.5n {vdd} 2128.5n 0 2246.5n 0 2247.5n {vdd} 2377.5n {vdd} 2378.5n 0 2496.5n 0 2497.5n {vdd} 2627.5n {vdd} 2628.5n 0 2746.5n 0 2747.5n {vdd} 2877.5n {vdd} 2878.5n 0 3477.5n 0 3478.5n {vdd} 3608.5n {vdd} 3609.5n 0 4208.5n 0 4209.5n {vdd} 4339.5n {vdd} 4340.5n 0 4939.5n 0 4940.5n {vdd} 5070.5n {vdd} 5071.5n 0 5670.5n 0 5671.5n {vdd})
rp2b p2bs p2b 50
vrst rsts 0 pwl(0.0n {vdd} 2001.0n {vdd} 2002.0n 0)
rrst rsts rst 50
vrstb rstbs 0 pwl(0.0n 0 2001.0n 0 2002.0n {vdd})
rrstb rstbs rstb 50

* i1 switched integrator, integrating on p2
vdd_i1sw vdd_i1sw 0 {vdd}
iref_i1sw vdd bref_i1sw 10u
xmref_i1sw bref_i1sw bref_i1sw 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmir_i1sw ib_i1sw bref_i1sw 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rcm_i1sw vcmsrc cm_i1sw 20k
ccm_i1sw cm_i1sw 0 10p
xi1sw vdd_i1sw 0 ib_i1sw cm_i1sw p1 p1b p2 p2b gp_i1sw gn_i1sw op_i1sw on_i1sw maytap_ota
vip_i1sw sp_i1sw cmr pwl(0.0n 0.0 2749.5n 0.0 2750.5n 0.126563 3480.5n 0.126563 3481.5n 0.126563 4211.5n 0.126563 4212.5n -0.126563 4942.5n -0.126563 4943.5n -0.126563)
rip_i1sw sp_i1sw ip_i1sw 1k
vin_i1sw cmr sn_i1sw pwl(0.0n 0.0 2749.5n 0.0 2750.5n 0.126563 3480.5n 0.126563 3481.5n 0.126563 4211.5n 0.126563 4212.5n -0.126563 4942.5n -0.126563 4943.5n -0.126563)
rin_i1sw sn_i1sw in_i1sw 1k
xsbp_i1swn ip_i1sw p1 bp_i1sw 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsbp_i1swp ip_i1sw p1b bp_i1sw vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=1 ad=6.96 as=6.96 pd=48.6 ps=48.6
xrbp_i1swn cmr p2 bp_i1sw 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xrbp_i1swp cmr p2b bp_i1sw vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=1 ad=6.96 as=6.96 pd=48.6 ps=48.6
xcip_i1sw tp_i1sw bp_i1sw sky130_fd_pr__cap_mim_m3_1 W=34.49 L=34.49
xstp_i1sw tp_i1sw p1 cmir 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xitp_i1sw tp_i1sw p2 gp_i1sw 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
cparp_i1sw gp_i1sw 0 0.15p
xsbn_i1swn in_i1sw p1 bn_i1sw 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsbn_i1swp in_i1sw p1b bn_i1sw vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=1 ad=6.96 as=6.96 pd=48.6 ps=48.6
xrbn_i1swn cmr p2 bn_i1sw 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xrbn_i1swp cmr p2b bn_i1sw vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=1 ad=6.96 as=6.96 pd=48.6 ps=48.6
xcin_i1sw tn_i1sw bn_i1sw sky130_fd_pr__cap_mim_m3_1 W=34.49 L=34.49
xstn_i1sw tn_i1sw p1 cmir 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xitn_i1sw tn_i1sw p2 gn_i1sw 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
cparn_i1sw gn_i1sw 0 0.15p
xcfp_i1sw gn_i1sw op_i1sw sky130_fd_pr__cap_mim_m3_1 W=25.83 L=25.83
xcfn_i1sw gp_i1sw on_i1sw sky130_fd_pr__cap_mim_m3_1 W=25.83 L=25.83
xro_i1swn op_i1sw rst on_i1sw 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xro_i1swp op_i1sw rstb on_i1sw vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xri_i1sw gp_i1sw rst gn_i1sw 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cfixp_i1sw op_i1sw 0 0.1p
xclp_i1sw lp_i1sw cmir sky130_fd_pr__cap_mim_m3_1 W=26.31 L=26.31
xlop_i1swn op_i1sw p2 lp_i1sw 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xlop_i1swp op_i1sw p2b lp_i1sw vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xlvp_i1swn cmr p1 lp_i1sw 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xlvp_i1swp cmr p1b lp_i1sw vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
cfixn_i1sw on_i1sw 0 0.1p
xcln_i1sw ln_i1sw cmir sky130_fd_pr__cap_mim_m3_1 W=26.31 L=26.31
xlon_i1swn on_i1sw p2 ln_i1sw 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xlon_i1swp on_i1sw p2b ln_i1sw vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xlvn_i1swn cmr p1 ln_i1sw 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xlvn_i1swp cmr p1b ln_i1sw vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
.ic v(op_i1sw)=0.9 v(on_i1sw)=0.9 v(gp_i1sw)=0.55 v(gn_i1sw)=0.55 v(xi1sw.cmfb)=0.68

* i2 switched integrator, integrating on p2
vdd_i2sw vdd_i2sw 0 {vdd}
iref_i2sw vdd bref_i2sw 7.5u
xmref_i2sw bref_i2sw bref_i2sw 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmir_i2sw ib_i2sw bref_i2sw 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rcm_i2sw vcmsrc cm_i2sw 20k
ccm_i2sw cm_i2sw 0 10p
xi2sw vdd_i2sw 0 ib_i2sw cm_i2sw p1 p1b p2 p2b gp_i2sw gn_i2sw op_i2sw on_i2sw maytap_ota
vip_i2sw sp_i2sw cmr pwl(0.0n 0.0 2749.5n 0.0 2750.5n 0.16875 3480.5n 0.16875 3481.5n 0.16875 4211.5n 0.16875 4212.5n -0.16875 4942.5n -0.16875 4943.5n -0.16875)
rip_i2sw sp_i2sw ip_i2sw 1k
vin_i2sw cmr sn_i2sw pwl(0.0n 0.0 2749.5n 0.0 2750.5n 0.16875 3480.5n 0.16875 3481.5n 0.16875 4211.5n 0.16875 4212.5n -0.16875 4942.5n -0.16875 4943.5n -0.16875)
rin_i2sw sn_i2sw in_i2sw 1k
xsbp_i2swn ip_i2sw p1 bp_i2sw 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsbp_i2swp ip_i2sw p1b bp_i2sw vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=1 ad=6.96 as=6.96 pd=48.6 ps=48.6
xrbp_i2swn cmr p2 bp_i2sw 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xrbp_i2swp cmr p2b bp_i2sw vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=1 ad=6.96 as=6.96 pd=48.6 ps=48.6
xcip_i2sw tp_i2sw bp_i2sw sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
xstp_i2sw tp_i2sw p1 cmir 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xitp_i2sw tp_i2sw p2 gp_i2sw 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
cparp_i2sw gp_i2sw 0 0.15p
xsbn_i2swn in_i2sw p1 bn_i2sw 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsbn_i2swp in_i2sw p1b bn_i2sw vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=1 ad=6.96 as=6.96 pd=48.6 ps=48.6
xrbn_i2swn cmr p2 bn_i2sw 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xrbn_i2swp cmr p2b bn_i2sw vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=1 ad=6.96 as=6.96 pd=48.6 ps=48.6
xcin_i2sw tn_i2sw bn_i2sw sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
xstn_i2sw tn_i2sw p1 cmir 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xitn_i2sw tn_i2sw p2 gn_i2sw 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
cparn_i2sw gn_i2sw 0 0.15p
xcfp_i2sw gn_i2sw op_i2sw sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
xcfn_i2sw gp_i2sw on_i2sw sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
xro_i2swn op_i2sw rst on_i2sw 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xro_i2swp op_i2sw rstb on_i2sw vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xri_i2sw gp_i2sw rst gn_i2sw 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cfixp_i2sw op_i2sw 0 0.1p
xclp_i2sw lp_i2sw cmir sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
xlop_i2swn op_i2sw p2 lp_i2sw 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xlop_i2swp op_i2sw p2b lp_i2sw vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xlvp_i2swn cmr p1 lp_i2sw 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xlvp_i2swp cmr p1b lp_i2sw vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
ccmpp_i2sw op_i2sw 0 20f
cfixn_i2sw on_i2sw 0 0.1p
xcln_i2sw ln_i2sw cmir sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
xlon_i2swn on_i2sw p2 ln_i2sw 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xlon_i2swp on_i2sw p2b ln_i2sw vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xlvn_i2swn cmr p1 ln_i2sw 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xlvn_i2swp cmr p1b ln_i2sw vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
ccmpn_i2sw on_i2sw 0 20f
.ic v(op_i2sw)=0.9 v(on_i2sw)=0.9 v(gp_i2sw)=0.55 v(gn_i2sw)=0.55 v(xi2sw.cmfb)=0.68

.control
set noaskquit
let pm_deg = 180

* inject the differential voltage
alterparam vdm=1
reset
ac dec 20 1e4 1e10
set dm_voltage = $curplot
foreach n i1integ i1hold i1reset i2integ i2hold i2reset
  let tv_{$n} = -(v(op_{$n}) - v(on_{$n}))/(v(lp_{$n}) - v(ln_{$n}))
end

* inject the differential current
alterparam vdm=0
alterparam idm=1
reset
ac dec 20 1e4 1e10
set dm_current = $curplot
foreach n i1integ i1hold i1reset i2integ i2hold i2reset
  let ix = i(vbn_{$n}) - i(vbp_{$n})
  let ti_{$n} = -(ix - 2)/ix
end

* inject the common-mode voltage across the tie
alterparam idm=0
alterparam vcm_inj=1
reset
ac dec 20 1e4 1e10
set cm_voltage = $curplot
foreach n i1integ i1hold i1reset i2integ i2hold i2reset
  let tvc_{$n} = -v(x{$n}.cmfb)/(v(x{$n}.cmfb) + v(tref))
end

* inject the common-mode current and combine
alterparam vcm_inj=0
alterparam icm_inj=1
reset
ac dec 20 1e4 1e10
foreach n i1integ i1hold i1reset i2integ i2hold i2reset
  let ix = (v(x{$n}.cmfb) - v(x{$n}.ctrl))/v(tref)
  let tic = -(ix - 1)/ix
  let tv = {$dm_voltage}.tv_{$n}
  let ti = {$dm_current}.ti_{$n}
  let tvc = {$cm_voltage}.tvc_{$n}
  let loop_dm = (tv*ti - 1)/(tv + ti + 2)
  let loop_cm = (tvc*tic - 1)/(tvc + tic + 2)
  foreach loop dm cm
    let gain_db = db(loop_{$loop})
    let phase = 180/pi*cph(loop_{$loop})
    if vecmax(gain_db) > 0
      meas ac fc_{$n}_{$loop} when gain_db=0 fall=1
      meas ac phase_{$n}_{$loop} find phase at=fc_{$n}_{$loop}
      let pm = 180 + phase_{$n}_{$loop}
      echo "pm_{$n}_{$loop} = $&pm"
      if pm < pm_deg
        let pm_deg = pm
      end
    else
      let peak = vecmax(gain_db)
      echo "peak_db_{$n}_{$loop} = $&peak"
    end
  end
end
echo "pm_deg = $&pm_deg"

* open-loop gain at 10 Hz, outputs at 0.9 V
alterparam icm_inj=0
reset
ac lin 1 10 10
foreach n i1 i2
  let gain = db(v(op_{$n}gain) - v(on_{$n}gain))
  echo "gain_db_{$n} = $&gain"
end

* open-loop gain with the outputs at 1.35 V and 0.45 V
alterparam out_target = 0.9
reset
ac lin 1 10 10
let high_i1 = db(v(op_i1gain) - v(on_i1gain))
let high_i2 = db(v(op_i2gain) - v(on_i2gain))
set high_i1 = "$&high_i1"
set high_i2 = "$&high_i2"
alterparam out_target = -0.9
reset
ac lin 1 10 10
let swing_i1 = db(v(op_i1gain) - v(on_i1gain))
let swing_i2 = db(v(op_i2gain) - v(on_i2gain))
if $high_i1 < swing_i1
  let swing_i1 = $high_i1
end
if $high_i2 < swing_i2
  let swing_i2 = $high_i2
end
echo "swing_gain_db_i1 = $&swing_i1"
echo "swing_gain_db_i2 = $&swing_i2"
alterparam out_target = 0
reset

* settle 0.45 V steps, error 100 ns into p2 against the end of a 600 ns p2
tran 0.1n 5674.0n 0 0.2n
foreach n i1 i2
  meas tran idd_{$n} avg i(vdd_{$n}sw) from=2250.0n to=2750.0n
  let idd = -1e6*idd_{$n}
  echo "idd_ua_{$n} = $&idd"
  let out = v(op_{$n}sw) - v(on_{$n}sw)
  let mid = (v(op_{$n}sw) + v(on_{$n}sw))/2
  let worst = 0
  let cm_worst = 0
  let k = 0
  while k < 4
    let early_at = 2878.0e-9 + k*731.0e-9 + 100e-9
    let late_at = early_at + 490.0e-9
    meas tran early find out at=$&early_at
    meas tran late find out at=$&late_at
    meas tran late_mid find mid at=$&late_at
    let error = 100*abs(early - late)/0.45
    if error > worst
      let worst = error
    end
    let cm_error = 1e3*abs(late_mid - 0.9)
    if cm_error > cm_worst
      let cm_worst = cm_error
    end
    let k = k + 1
  end
  echo "settle_pct_{$n} = $&worst"
  echo "ocm_error_mv_{$n} = $&cm_worst"
end
.endc
.end
