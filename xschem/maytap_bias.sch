v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p_refp lab=refp}
C {ipin.sym} -400 -480 0 0 {name=p_refn lab=refn}
C {opin.sym} -400 -440 0 0 {name=p_vcm lab=vcm}
C {opin.sym} -400 -400 0 0 {name=p_vcmi lab=vcmi}
C {iopin.sym} -400 -360 0 0 {name=p_ib1 lab=ib1}
C {iopin.sym} -400 -320 0 0 {name=p_ib2 lab=ib2}
T {Beta multiplier, 10 uA per branch at tt} 0 -750 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=Mload_a
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 20 -470 40 -470 {lab=np}
C {lab_pin.sym} 40 -470 0 1 {name=l1 sig_type=std_logic lab=np}
N 20 -530 40 -530 {lab=vdd}
C {lab_pin.sym} 40 -530 0 1 {name=l2 sig_type=std_logic lab=vdd}
N -20 -500 -40 -500 {lab=np}
C {lab_pin.sym} -40 -500 0 0 {name=l3 sig_type=std_logic lab=np}
N 20 -500 60 -500 {lab=vdd}
C {lab_pin.sym} 60 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W/L 8/1 per unit, 2 units, Vsg 1.2 V at ss cold} -40 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 0 {name=Mmirror_a
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 820 -470 840 -470 {lab=nb}
C {lab_pin.sym} 840 -470 0 1 {name=l5 sig_type=std_logic lab=nb}
N 820 -530 840 -530 {lab=vdd}
C {lab_pin.sym} 840 -530 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 780 -500 760 -500 {lab=np}
C {lab_pin.sym} 760 -500 0 0 {name=l7 sig_type=std_logic lab=np}
N 820 -500 860 -500 {lab=vdd}
C {lab_pin.sym} 860 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {matches Mload} 760 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=Mload_b
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 420 -470 440 -470 {lab=np}
C {lab_pin.sym} 440 -470 0 1 {name=l9 sig_type=std_logic lab=np}
N 420 -530 440 -530 {lab=vdd}
C {lab_pin.sym} 440 -530 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 380 -500 360 -500 {lab=np}
C {lab_pin.sym} 360 -500 0 0 {name=l11 sig_type=std_logic lab=np}
N 420 -500 460 -500 {lab=vdd}
C {lab_pin.sym} 460 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {W/L 8/1 per unit, 2 units, Vsg 1.2 V at ss cold} 360 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=Mmirror_b
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1220 -470 1240 -470 {lab=nb}
C {lab_pin.sym} 1240 -470 0 1 {name=l13 sig_type=std_logic lab=nb}
N 1220 -530 1240 -530 {lab=vdd}
C {lab_pin.sym} 1240 -530 0 1 {name=l14 sig_type=std_logic lab=vdd}
N 1180 -500 1160 -500 {lab=np}
C {lab_pin.sym} 1160 -500 0 0 {name=l15 sig_type=std_logic lab=np}
N 1220 -500 1260 -500 {lab=vdd}
C {lab_pin.sym} 1260 -500 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {matches Mload} 1160 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=Mcore_src_a
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 -180 40 -180 {lab=np}
C {lab_pin.sym} 40 -180 0 1 {name=l17 sig_type=std_logic lab=np}
N 20 -120 40 -120 {lab=ns}
C {lab_pin.sym} 40 -120 0 1 {name=l18 sig_type=std_logic lab=ns}
N -20 -150 -40 -150 {lab=nb}
C {lab_pin.sym} -40 -150 0 0 {name=l19 sig_type=std_logic lab=nb}
N 20 -150 60 -150 {lab=vss}
C {lab_pin.sym} 60 -150 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W/L 8/4, four times the diode unit, K = 4} -40 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=Mcore_diode_a
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1620 -180 1640 -180 {lab=nb}
C {lab_pin.sym} 1640 -180 0 1 {name=l21 sig_type=std_logic lab=nb}
N 1620 -120 1640 -120 {lab=vss}
C {lab_pin.sym} 1640 -120 0 1 {name=l22 sig_type=std_logic lab=vss}
N 1580 -150 1560 -150 {lab=nb}
C {lab_pin.sym} 1560 -150 0 0 {name=l23 sig_type=std_logic lab=nb}
N 1620 -150 1660 -150 {lab=vss}
C {lab_pin.sym} 1660 -150 0 1 {name=l24 sig_type=std_logic lab=vss}
T {W/L 2/4 unit, 4 units, L 4 for mirror accuracy} 1560 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=Mcore_src_b
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 420 -180 440 -180 {lab=np}
C {lab_pin.sym} 440 -180 0 1 {name=l25 sig_type=std_logic lab=np}
N 420 -120 440 -120 {lab=ns}
C {lab_pin.sym} 440 -120 0 1 {name=l26 sig_type=std_logic lab=ns}
N 380 -150 360 -150 {lab=nb}
C {lab_pin.sym} 360 -150 0 0 {name=l27 sig_type=std_logic lab=nb}
N 420 -150 460 -150 {lab=vss}
C {lab_pin.sym} 460 -150 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W/L 8/4, four times the diode unit, K = 4} 360 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -150 0 0 {name=Mcore_diode_b
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2020 -180 2040 -180 {lab=nb}
C {lab_pin.sym} 2040 -180 0 1 {name=l29 sig_type=std_logic lab=nb}
N 2020 -120 2040 -120 {lab=vss}
C {lab_pin.sym} 2040 -120 0 1 {name=l30 sig_type=std_logic lab=vss}
N 1980 -150 1960 -150 {lab=nb}
C {lab_pin.sym} 1960 -150 0 0 {name=l31 sig_type=std_logic lab=nb}
N 2020 -150 2060 -150 {lab=vss}
C {lab_pin.sym} 2060 -150 0 1 {name=l32 sig_type=std_logic lab=vss}
T {W/L 2/4 unit, 4 units, L 4 for mirror accuracy} 1960 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=Mcore_src_c
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 820 -180 840 -180 {lab=np}
C {lab_pin.sym} 840 -180 0 1 {name=l33 sig_type=std_logic lab=np}
N 820 -120 840 -120 {lab=ns}
C {lab_pin.sym} 840 -120 0 1 {name=l34 sig_type=std_logic lab=ns}
N 780 -150 760 -150 {lab=nb}
C {lab_pin.sym} 760 -150 0 0 {name=l35 sig_type=std_logic lab=nb}
N 820 -150 860 -150 {lab=vss}
C {lab_pin.sym} 860 -150 0 1 {name=l36 sig_type=std_logic lab=vss}
T {W/L 8/4, four times the diode unit, K = 4} 760 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=Mcore_diode_c
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2420 -180 2440 -180 {lab=nb}
C {lab_pin.sym} 2440 -180 0 1 {name=l37 sig_type=std_logic lab=nb}
N 2420 -120 2440 -120 {lab=vss}
C {lab_pin.sym} 2440 -120 0 1 {name=l38 sig_type=std_logic lab=vss}
N 2380 -150 2360 -150 {lab=nb}
C {lab_pin.sym} 2360 -150 0 0 {name=l39 sig_type=std_logic lab=nb}
N 2420 -150 2460 -150 {lab=vss}
C {lab_pin.sym} 2460 -150 0 1 {name=l40 sig_type=std_logic lab=vss}
T {W/L 2/4 unit, 4 units, L 4 for mirror accuracy} 2360 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=Mcore_src_d
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1220 -180 1240 -180 {lab=np}
C {lab_pin.sym} 1240 -180 0 1 {name=l41 sig_type=std_logic lab=np}
N 1220 -120 1240 -120 {lab=ns}
C {lab_pin.sym} 1240 -120 0 1 {name=l42 sig_type=std_logic lab=ns}
N 1180 -150 1160 -150 {lab=nb}
C {lab_pin.sym} 1160 -150 0 0 {name=l43 sig_type=std_logic lab=nb}
N 1220 -150 1260 -150 {lab=vss}
C {lab_pin.sym} 1260 -150 0 1 {name=l44 sig_type=std_logic lab=vss}
T {W/L 8/4, four times the diode unit, K = 4} 1160 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -150 0 0 {name=Mcore_diode_d
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2820 -180 2840 -180 {lab=nb}
C {lab_pin.sym} 2840 -180 0 1 {name=l45 sig_type=std_logic lab=nb}
N 2820 -120 2840 -120 {lab=vss}
C {lab_pin.sym} 2840 -120 0 1 {name=l46 sig_type=std_logic lab=vss}
N 2780 -150 2760 -150 {lab=nb}
C {lab_pin.sym} 2760 -150 0 0 {name=l47 sig_type=std_logic lab=nb}
N 2820 -150 2860 -150 {lab=vss}
C {lab_pin.sym} 2860 -150 0 1 {name=l48 sig_type=std_logic lab=vss}
T {W/L 2/4 unit, 4 units, L 4 for mirror accuracy} 2760 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=Rcore
W=1
L=29
model=res_high_po
spiceprefix=X
mult=1}
N 0 170 0 150 {lab=ns}
C {lab_pin.sym} 0 150 3 0 {name=l49 sig_type=std_logic lab=ns}
N 0 230 0 250 {lab=vss}
C {lab_pin.sym} 0 250 1 0 {name=l50 sig_type=std_logic lab=vss}
N -20 200 -40 200 {lab=vss}
C {lab_pin.sym} -40 200 0 0 {name=l51 sig_type=std_logic lab=vss}
T {W/L 1/29, 9.9 kOhm sets 10 uA (gm = 1/R)} -40 275 0 0 0.2 0.2 {}
T {Start-up} 0 450 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mstart_pull
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 20 630 40 630 {lab=sense}
C {lab_pin.sym} 40 630 0 1 {name=l52 sig_type=std_logic lab=sense}
N 20 570 40 570 {lab=vdd}
C {lab_pin.sym} 40 570 0 1 {name=l53 sig_type=std_logic lab=vdd}
N -20 600 -40 600 {lab=vss}
C {lab_pin.sym} -40 600 0 0 {name=l54 sig_type=std_logic lab=vss}
N 20 600 60 600 {lab=vdd}
C {lab_pin.sym} 60 600 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {W/L 0.42/20, about 0.6 uA pull-up, far below Mstart_sense} -40 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=Mstart_sense
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 420 570 440 570 {lab=sense}
C {lab_pin.sym} 440 570 0 1 {name=l56 sig_type=std_logic lab=sense}
N 420 630 440 630 {lab=vss}
C {lab_pin.sym} 440 630 0 1 {name=l57 sig_type=std_logic lab=vss}
N 380 600 360 600 {lab=nb}
C {lab_pin.sym} 360 600 0 0 {name=l58 sig_type=std_logic lab=nb}
N 420 600 460 600 {lab=vss}
C {lab_pin.sym} 460 600 0 1 {name=l59 sig_type=std_logic lab=vss}
T {one diode unit, holds sense low once the core runs} 360 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=Mstart_inject
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 820 570 840 570 {lab=np}
C {lab_pin.sym} 840 570 0 1 {name=l60 sig_type=std_logic lab=np}
N 820 630 840 630 {lab=nb}
C {lab_pin.sym} 840 630 0 1 {name=l61 sig_type=std_logic lab=nb}
N 780 600 760 600 {lab=sense}
C {lab_pin.sym} 760 600 0 0 {name=l62 sig_type=std_logic lab=sense}
N 820 600 860 600 {lab=vss}
C {lab_pin.sym} 860 600 0 1 {name=l63 sig_type=std_logic lab=vss}
T {W/L 1/1, pulls np toward nb while the core is off} 760 645 0 0 0.2 0.2 {}
T {Current outputs (NMOS mirrors of the diode)} 0 900 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=Mout1_a
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 1020 40 1020 {lab=ib1}
C {lab_pin.sym} 40 1020 0 1 {name=l64 sig_type=std_logic lab=ib1}
N 20 1080 40 1080 {lab=vss}
C {lab_pin.sym} 40 1080 0 1 {name=l65 sig_type=std_logic lab=vss}
N -20 1050 -40 1050 {lab=nb}
C {lab_pin.sym} -40 1050 0 0 {name=l66 sig_type=std_logic lab=nb}
N 20 1050 60 1050 {lab=vss}
C {lab_pin.sym} 60 1050 0 1 {name=l67 sig_type=std_logic lab=vss}
T {diode unit, 4 units for 10 uA} -40 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1050 0 0 {name=Mout1_b
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 420 1020 440 1020 {lab=ib1}
C {lab_pin.sym} 440 1020 0 1 {name=l68 sig_type=std_logic lab=ib1}
N 420 1080 440 1080 {lab=vss}
C {lab_pin.sym} 440 1080 0 1 {name=l69 sig_type=std_logic lab=vss}
N 380 1050 360 1050 {lab=nb}
C {lab_pin.sym} 360 1050 0 0 {name=l70 sig_type=std_logic lab=nb}
N 420 1050 460 1050 {lab=vss}
C {lab_pin.sym} 460 1050 0 1 {name=l71 sig_type=std_logic lab=vss}
T {diode unit, 4 units for 10 uA} 360 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1050 0 0 {name=Mout1_c
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 820 1020 840 1020 {lab=ib1}
C {lab_pin.sym} 840 1020 0 1 {name=l72 sig_type=std_logic lab=ib1}
N 820 1080 840 1080 {lab=vss}
C {lab_pin.sym} 840 1080 0 1 {name=l73 sig_type=std_logic lab=vss}
N 780 1050 760 1050 {lab=nb}
C {lab_pin.sym} 760 1050 0 0 {name=l74 sig_type=std_logic lab=nb}
N 820 1050 860 1050 {lab=vss}
C {lab_pin.sym} 860 1050 0 1 {name=l75 sig_type=std_logic lab=vss}
T {diode unit, 4 units for 10 uA} 760 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1050 0 0 {name=Mout1_d
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1220 1020 1240 1020 {lab=ib1}
C {lab_pin.sym} 1240 1020 0 1 {name=l76 sig_type=std_logic lab=ib1}
N 1220 1080 1240 1080 {lab=vss}
C {lab_pin.sym} 1240 1080 0 1 {name=l77 sig_type=std_logic lab=vss}
N 1180 1050 1160 1050 {lab=nb}
C {lab_pin.sym} 1160 1050 0 0 {name=l78 sig_type=std_logic lab=nb}
N 1220 1050 1260 1050 {lab=vss}
C {lab_pin.sym} 1260 1050 0 1 {name=l79 sig_type=std_logic lab=vss}
T {diode unit, 4 units for 10 uA} 1160 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1050 0 0 {name=Mout2_a
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1620 1020 1640 1020 {lab=ib2}
C {lab_pin.sym} 1640 1020 0 1 {name=l80 sig_type=std_logic lab=ib2}
N 1620 1080 1640 1080 {lab=vss}
C {lab_pin.sym} 1640 1080 0 1 {name=l81 sig_type=std_logic lab=vss}
N 1580 1050 1560 1050 {lab=nb}
C {lab_pin.sym} 1560 1050 0 0 {name=l82 sig_type=std_logic lab=nb}
N 1620 1050 1660 1050 {lab=vss}
C {lab_pin.sym} 1660 1050 0 1 {name=l83 sig_type=std_logic lab=vss}
T {diode unit, 3 units for 7.5 uA} 1560 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1050 0 0 {name=Mout2_b
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2020 1020 2040 1020 {lab=ib2}
C {lab_pin.sym} 2040 1020 0 1 {name=l84 sig_type=std_logic lab=ib2}
N 2020 1080 2040 1080 {lab=vss}
C {lab_pin.sym} 2040 1080 0 1 {name=l85 sig_type=std_logic lab=vss}
N 1980 1050 1960 1050 {lab=nb}
C {lab_pin.sym} 1960 1050 0 0 {name=l86 sig_type=std_logic lab=nb}
N 2020 1050 2060 1050 {lab=vss}
C {lab_pin.sym} 2060 1050 0 1 {name=l87 sig_type=std_logic lab=vss}
T {diode unit, 3 units for 7.5 uA} 1960 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1050 0 0 {name=Mout2_c
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2420 1020 2440 1020 {lab=ib2}
C {lab_pin.sym} 2440 1020 0 1 {name=l88 sig_type=std_logic lab=ib2}
N 2420 1080 2440 1080 {lab=vss}
C {lab_pin.sym} 2440 1080 0 1 {name=l89 sig_type=std_logic lab=vss}
N 2380 1050 2360 1050 {lab=nb}
C {lab_pin.sym} 2360 1050 0 0 {name=l90 sig_type=std_logic lab=nb}
N 2420 1050 2460 1050 {lab=vss}
C {lab_pin.sym} 2460 1050 0 1 {name=l91 sig_type=std_logic lab=vss}
T {diode unit, 3 units for 7.5 uA} 2360 1095 0 0 0.2 0.2 {}
T {Common-mode divider across the reference (4:3:1 units, 10 uA)} 0 1400 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=Rdiv_1
W=1
L=33
model=res_high_po
spiceprefix=X
mult=1}
N 0 1570 0 1550 {lab=refp}
C {lab_pin.sym} 0 1550 3 0 {name=l92 sig_type=std_logic lab=refp}
N 0 1630 0 1650 {lab=d1}
C {lab_pin.sym} 0 1650 1 0 {name=l93 sig_type=std_logic lab=d1}
N -20 1600 -40 1600 {lab=vss}
C {lab_pin.sym} -40 1600 0 0 {name=l94 sig_type=std_logic lab=vss}
T {W/L 1/33 unit, 11.2 kOhm} -40 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1600 0 0 {name=Rdiv_2
W=1
L=33
model=res_high_po
spiceprefix=X
mult=1}
N 300 1570 300 1550 {lab=d1}
C {lab_pin.sym} 300 1550 3 0 {name=l95 sig_type=std_logic lab=d1}
N 300 1630 300 1650 {lab=d2}
C {lab_pin.sym} 300 1650 1 0 {name=l96 sig_type=std_logic lab=d2}
N 280 1600 260 1600 {lab=vss}
C {lab_pin.sym} 260 1600 0 0 {name=l97 sig_type=std_logic lab=vss}
T {W/L 1/33 unit, 11.2 kOhm} 260 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1600 0 0 {name=Rdiv_3
W=1
L=33
model=res_high_po
spiceprefix=X
mult=1}
N 600 1570 600 1550 {lab=d2}
C {lab_pin.sym} 600 1550 3 0 {name=l98 sig_type=std_logic lab=d2}
N 600 1630 600 1650 {lab=d3}
C {lab_pin.sym} 600 1650 1 0 {name=l99 sig_type=std_logic lab=d3}
N 580 1600 560 1600 {lab=vss}
C {lab_pin.sym} 560 1600 0 0 {name=l100 sig_type=std_logic lab=vss}
T {W/L 1/33 unit, 11.2 kOhm} 560 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1600 0 0 {name=Rdiv_4
W=1
L=33
model=res_high_po
spiceprefix=X
mult=1}
N 900 1570 900 1550 {lab=d3}
C {lab_pin.sym} 900 1550 3 0 {name=l101 sig_type=std_logic lab=d3}
N 900 1630 900 1650 {lab=vcm}
C {lab_pin.sym} 900 1650 1 0 {name=l102 sig_type=std_logic lab=vcm}
N 880 1600 860 1600 {lab=vss}
C {lab_pin.sym} 860 1600 0 0 {name=l103 sig_type=std_logic lab=vss}
T {W/L 1/33 unit, 11.2 kOhm} 860 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1600 0 0 {name=Rdiv_5
W=1
L=33
model=res_high_po
spiceprefix=X
mult=1}
N 1200 1570 1200 1550 {lab=vcm}
C {lab_pin.sym} 1200 1550 3 0 {name=l104 sig_type=std_logic lab=vcm}
N 1200 1630 1200 1650 {lab=d5}
C {lab_pin.sym} 1200 1650 1 0 {name=l105 sig_type=std_logic lab=d5}
N 1180 1600 1160 1600 {lab=vss}
C {lab_pin.sym} 1160 1600 0 0 {name=l106 sig_type=std_logic lab=vss}
T {W/L 1/33 unit, 11.2 kOhm} 1160 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1600 0 0 {name=Rdiv_6
W=1
L=33
model=res_high_po
spiceprefix=X
mult=1}
N 1500 1570 1500 1550 {lab=d5}
C {lab_pin.sym} 1500 1550 3 0 {name=l107 sig_type=std_logic lab=d5}
N 1500 1630 1500 1650 {lab=d6}
C {lab_pin.sym} 1500 1650 1 0 {name=l108 sig_type=std_logic lab=d6}
N 1480 1600 1460 1600 {lab=vss}
C {lab_pin.sym} 1460 1600 0 0 {name=l109 sig_type=std_logic lab=vss}
T {W/L 1/33 unit, 11.2 kOhm} 1460 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1600 0 0 {name=Rdiv_7
W=1
L=33
model=res_high_po
spiceprefix=X
mult=1}
N 1800 1570 1800 1550 {lab=d6}
C {lab_pin.sym} 1800 1550 3 0 {name=l110 sig_type=std_logic lab=d6}
N 1800 1630 1800 1650 {lab=vcmi}
C {lab_pin.sym} 1800 1650 1 0 {name=l111 sig_type=std_logic lab=vcmi}
N 1780 1600 1760 1600 {lab=vss}
C {lab_pin.sym} 1760 1600 0 0 {name=l112 sig_type=std_logic lab=vss}
T {W/L 1/33 unit, 11.2 kOhm} 1760 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1600 0 0 {name=Rdiv_8
W=1
L=33
model=res_high_po
spiceprefix=X
mult=1}
N 2100 1570 2100 1550 {lab=vcmi}
C {lab_pin.sym} 2100 1550 3 0 {name=l113 sig_type=std_logic lab=vcmi}
N 2100 1630 2100 1650 {lab=refn}
C {lab_pin.sym} 2100 1650 1 0 {name=l114 sig_type=std_logic lab=refn}
N 2080 1600 2060 1600 {lab=vss}
C {lab_pin.sym} 2060 1600 0 0 {name=l115 sig_type=std_logic lab=vss}
T {W/L 1/33 unit, 11.2 kOhm} 2060 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1950 0 0 {name=Cvcm_1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 0 1920 0 1900 {lab=vcm}
C {lab_pin.sym} 0 1900 3 0 {name=l116 sig_type=std_logic lab=vcm}
N 0 1980 0 2000 {lab=vss}
C {lab_pin.sym} 0 2000 1 0 {name=l117 sig_type=std_logic lab=vss}
T {30 x 30 um, 5 units give 9.1 pF} -40 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1950 0 0 {name=Cvcm_2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 300 1920 300 1900 {lab=vcm}
C {lab_pin.sym} 300 1900 3 0 {name=l118 sig_type=std_logic lab=vcm}
N 300 1980 300 2000 {lab=vss}
C {lab_pin.sym} 300 2000 1 0 {name=l119 sig_type=std_logic lab=vss}
T {30 x 30 um, 5 units give 9.1 pF} 260 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1950 0 0 {name=Cvcm_3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 600 1920 600 1900 {lab=vcm}
C {lab_pin.sym} 600 1900 3 0 {name=l120 sig_type=std_logic lab=vcm}
N 600 1980 600 2000 {lab=vss}
C {lab_pin.sym} 600 2000 1 0 {name=l121 sig_type=std_logic lab=vss}
T {30 x 30 um, 5 units give 9.1 pF} 560 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1950 0 0 {name=Cvcm_4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 900 1920 900 1900 {lab=vcm}
C {lab_pin.sym} 900 1900 3 0 {name=l122 sig_type=std_logic lab=vcm}
N 900 1980 900 2000 {lab=vss}
C {lab_pin.sym} 900 2000 1 0 {name=l123 sig_type=std_logic lab=vss}
T {30 x 30 um, 5 units give 9.1 pF} 860 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1950 0 0 {name=Cvcm_5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1200 1920 1200 1900 {lab=vcm}
C {lab_pin.sym} 1200 1900 3 0 {name=l124 sig_type=std_logic lab=vcm}
N 1200 1980 1200 2000 {lab=vss}
C {lab_pin.sym} 1200 2000 1 0 {name=l125 sig_type=std_logic lab=vss}
T {30 x 30 um, 5 units give 9.1 pF} 1160 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1950 0 0 {name=Cvcmi_1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1600 1920 1600 1900 {lab=vcmi}
C {lab_pin.sym} 1600 1900 3 0 {name=l126 sig_type=std_logic lab=vcmi}
N 1600 1980 1600 2000 {lab=vss}
C {lab_pin.sym} 1600 2000 1 0 {name=l127 sig_type=std_logic lab=vss}
T {30 x 30 um, 3 units give 5.5 pF} 1560 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1950 0 0 {name=Cvcmi_2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1900 1920 1900 1900 {lab=vcmi}
C {lab_pin.sym} 1900 1900 3 0 {name=l128 sig_type=std_logic lab=vcmi}
N 1900 1980 1900 2000 {lab=vss}
C {lab_pin.sym} 1900 2000 1 0 {name=l129 sig_type=std_logic lab=vss}
T {30 x 30 um, 3 units give 5.5 pF} 1860 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1950 0 0 {name=Cvcmi_3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 2200 1920 2200 1900 {lab=vcmi}
C {lab_pin.sym} 2200 1900 3 0 {name=l130 sig_type=std_logic lab=vcmi}
N 2200 1980 2200 2000 {lab=vss}
C {lab_pin.sym} 2200 2000 1 0 {name=l131 sig_type=std_logic lab=vss}
T {30 x 30 um, 3 units give 5.5 pF} 2160 2025 0 0 0.2 0.2 {}
