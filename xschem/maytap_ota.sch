v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS-input folded cascode with switched-capacitor CMFB} -900 -760 0 0 0.5 0.5 {}
C {devices/iopin.sym} -760 -620 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -760 -590 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -760 -560 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -760 -530 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -760 -500 0 0 {name=p5 lab=p1}
C {devices/ipin.sym} -760 -470 0 0 {name=p6 lab=p1b}
C {devices/ipin.sym} -760 -440 0 0 {name=p7 lab=p2}
C {devices/ipin.sym} -760 -410 0 0 {name=p8 lab=p2b}
C {devices/ipin.sym} -760 -380 0 0 {name=p9 lab=inp}
C {devices/ipin.sym} -760 -350 0 0 {name=p10 lab=inn}
C {devices/opin.sym} -760 -320 0 0 {name=p11 lab=outp}
C {devices/opin.sym} -760 -290 0 0 {name=p12 lab=outn}
T {Bias, all from the ibias diode} -450 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -420 0 0 {name=MPD
W=20
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -380 -450 -380 -480 {lab=vdd}
C {devices/lab_pin.sym} -380 -480 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 -420 0 0 {name=l2 sig_type=std_logic lab=ibias}
N -380 -390 -380 -360 {lab=ibias}
C {devices/lab_pin.sym} -380 -360 0 1 {name=l3 sig_type=std_logic lab=ibias}
N -380 -420 -280 -420 {lab=vdd}
C {devices/lab_pin.sym} -280 -420 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W/L 20/1, 10 uA, Vsg 0.57 V puts ibias near 1.2 V} -510 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -420 0 0 {name=MPB1
W=20
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -80 -450 -80 -480 {lab=vdd}
C {devices/lab_pin.sym} -80 -480 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 -420 0 0 {name=l6 sig_type=std_logic lab=ibias}
N -80 -390 -80 -360 {lab=vcmb}
C {devices/lab_pin.sym} -80 -360 0 1 {name=l7 sig_type=std_logic lab=vcmb}
N -80 -420 20 -420 {lab=vdd}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {W/L 20/1, copy of ibias for vcmb} -210 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -420 0 0 {name=MPB2
W=20
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 220 -450 220 -480 {lab=vdd}
C {devices/lab_pin.sym} 220 -480 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l10 sig_type=std_logic lab=ibias}
N 220 -390 220 -360 {lab=vcn}
C {devices/lab_pin.sym} 220 -360 0 1 {name=l11 sig_type=std_logic lab=vcn}
N 220 -420 320 -420 {lab=vdd}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {W/L 20/1, copy of ibias for vcn, vck} 90 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -420 0 0 {name=MPC
W=2.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 520 -450 520 -480 {lab=vdd}
C {devices/lab_pin.sym} 520 -480 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -420 0 0 {name=l14 sig_type=std_logic lab=vcp}
N 520 -390 520 -360 {lab=vcp}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l15 sig_type=std_logic lab=vcp}
N 520 -420 620 -420 {lab=vdd}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {W/L 2.5/1, 0.17 V on the top sources at 1.35 V out, 1.71 V} 390 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -420 0 0 {name=MPR
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 820 -450 820 -480 {lab=vdd}
C {devices/lab_pin.sym} 820 -480 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l18 sig_type=std_logic lab=vtop}
N 820 -390 820 -360 {lab=vtop}
C {devices/lab_pin.sym} 820 -360 0 1 {name=l19 sig_type=std_logic lab=vtop}
N 820 -420 920 -420 {lab=vdd}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {W/L 40/1, top-source diode, 1:8.5} 690 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -180 0 0 {name=MNR
W=10
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -80 -210 -80 -240 {lab=vcmb}
C {devices/lab_pin.sym} -80 -240 0 1 {name=l21 sig_type=std_logic lab=vcmb}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l22 sig_type=std_logic lab=vcmb}
N -80 -150 -80 -120 {lab=vss}
C {devices/lab_pin.sym} -80 -120 0 1 {name=l23 sig_type=std_logic lab=vss}
N -80 -180 20 -180 {lab=vss}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l24 sig_type=std_logic lab=vss}
T {W/L 10/1, sink replica at 1.1 uA/um, CMFB reference} -210 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=MNC
W=3
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 -210 220 -240 {lab=vcn}
C {devices/lab_pin.sym} 220 -240 0 1 {name=l25 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l26 sig_type=std_logic lab=vcn}
N 220 -150 220 -120 {lab=vck}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l27 sig_type=std_logic lab=vck}
N 220 -180 320 -180 {lab=vss}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W/L 3/1, folding nodes at 0.24 V, 0.21 V on the cascode at 0.45 V out} 90 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 60 0 0 {name=RCK W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
N 220 30 220 0 {lab=vck}
C {devices/lab_pin.sym} 220 0 0 1 {name=l29 sig_type=std_logic lab=vck}
N 220 90 220 120 {lab=vss}
C {devices/lab_pin.sym} 220 120 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 60 0 0 {name=l31 sig_type=std_logic lab=vss}
T {res_high_po 0.35/17, 18 kOhm, vck 0.19 V} 110 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -180 0 0 {name=MNB
W=10
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 520 -210 520 -240 {lab=vcp}
C {devices/lab_pin.sym} 520 -240 0 1 {name=l32 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l33 sig_type=std_logic lab=vcmb}
N 520 -150 520 -120 {lab=vss}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l34 sig_type=std_logic lab=vss}
N 520 -180 620 -180 {lab=vss}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l35 sig_type=std_logic lab=vss}
T {W/L 10/1, 10 uA for vcp} 390 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -180 0 0 {name=MNT
W=10
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 820 -210 820 -240 {lab=vtop}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l36 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l37 sig_type=std_logic lab=vcmb}
N 820 -150 820 -120 {lab=vss}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l38 sig_type=std_logic lab=vss}
N 820 -180 920 -180 {lab=vss}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l39 sig_type=std_logic lab=vss}
T {W/L 10/1, 10 uA for vtop} 690 -95 0 0 0.2 0.2 {}
T {Input pair} 1150 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -420 0 0 {name=MPT
W=300
L=1
nf=60
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1420 -450 1420 -480 {lab=vdd}
C {devices/lab_pin.sym} 1420 -480 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -420 0 0 {name=l41 sig_type=std_logic lab=ibias}
N 1420 -390 1420 -360 {lab=tail}
C {devices/lab_pin.sym} 1420 -360 0 1 {name=l42 sig_type=std_logic lab=tail}
N 1420 -420 1520 -420 {lab=vdd}
C {devices/lab_pin.sym} 1520 -420 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {W/L 300/1, 15 x ibias (160 uA), Vds 0.5 V at ss, 1.71 V, -20 C} 1290 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -180 0 0 {name=MIP
W=160
L=0.5
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1220 -210 1220 -240 {lab=tail}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l44 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1180 -180 0 0 {name=l45 sig_type=std_logic lab=inp}
N 1220 -150 1220 -120 {lab=pairn}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l46 sig_type=std_logic lab=pairn}
N 1220 -180 1320 -180 {lab=tail}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l47 sig_type=std_logic lab=tail}
T {W/L 160/0.5, gm/Id 13.5 at 80 uA, gm 1.07 mS} 1090 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -180 0 0 {name=MIN
W=160
L=0.5
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1620 -210 1620 -240 {lab=tail}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=l48 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1580 -180 0 0 {name=l49 sig_type=std_logic lab=inn}
N 1620 -150 1620 -120 {lab=pairp}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l50 sig_type=std_logic lab=pairp}
N 1620 -180 1720 -180 {lab=tail}
C {devices/lab_pin.sym} 1720 -180 0 1 {name=l51 sig_type=std_logic lab=tail}
T {W/L 160/0.5, LVT keeps the tail out of triode at ss} 1490 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 60 0 0 {name=MKP
W=56
L=0.35
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1220 30 1220 0 {lab=pairn}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l52 sig_type=std_logic lab=pairn}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l53 sig_type=std_logic lab=vck}
N 1220 90 1220 120 {lab=foldn}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l54 sig_type=std_logic lab=foldn}
N 1220 60 1320 60 {lab=tail}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l55 sig_type=std_logic lab=tail}
T {W/L 56/0.35, shields the folding node from the pair ro} 1090 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 60 0 0 {name=MKN
W=56
L=0.35
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1620 30 1620 0 {lab=pairp}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l56 sig_type=std_logic lab=pairp}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l57 sig_type=std_logic lab=vck}
N 1620 90 1620 120 {lab=foldp}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l58 sig_type=std_logic lab=foldp}
N 1620 60 1720 60 {lab=tail}
C {devices/lab_pin.sym} 1720 60 0 1 {name=l59 sig_type=std_logic lab=tail}
T {W/L 56/0.35, shortest LVT length keeps the pair-drain pole high} 1490 145 0 0 0.2 0.2 {}
T {Output branches} 2150 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -420 0 0 {name=MTP
W=340
L=1
nf=34
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2220 -450 2220 -480 {lab=vdd}
C {devices/lab_pin.sym} 2220 -480 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -420 0 0 {name=l61 sig_type=std_logic lab=vtop}
N 2220 -390 2220 -360 {lab=srcp}
C {devices/lab_pin.sym} 2220 -360 0 1 {name=l62 sig_type=std_logic lab=srcp}
N 2220 -420 2320 -420 {lab=vdd}
C {devices/lab_pin.sym} 2320 -420 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {W/L 340/1, 92 uA, Vdsat 0.1 V, regular Vt for ro} 2090 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -180 0 0 {name=MCPP
W=400
L=1.5
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2220 -210 2220 -240 {lab=srcp}
C {devices/lab_pin.sym} 2220 -240 0 1 {name=l64 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 2180 -180 0 0 {name=l65 sig_type=std_logic lab=vcp}
N 2220 -150 2220 -120 {lab=outp}
C {devices/lab_pin.sym} 2220 -120 0 1 {name=l66 sig_type=std_logic lab=outp}
N 2220 -180 2320 -180 {lab=vdd}
C {devices/lab_pin.sym} 2320 -180 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {W/L 400/1.5, Vdsat 0.09 V, keeps 1.35 V out in saturation at ss, 1.71 V, -20 C} 2090 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 60 0 0 {name=MCNP
W=45
L=0.7
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2220 30 2220 0 {lab=outp}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l68 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2180 60 0 0 {name=l69 sig_type=std_logic lab=vcn}
N 2220 90 2220 120 {lab=foldp}
C {devices/lab_pin.sym} 2220 120 0 1 {name=l70 sig_type=std_logic lab=foldp}
N 2220 60 2320 60 {lab=vss}
C {devices/lab_pin.sym} 2320 60 0 1 {name=l71 sig_type=std_logic lab=vss}
T {W/L 45/0.7, gm ro 139, Vdsat 0.11 V, L sets the folding pole} 2090 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MSP
W=165
L=1
nf=33
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2220 270 2220 240 {lab=foldp}
C {devices/lab_pin.sym} 2220 240 0 1 {name=l72 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l73 sig_type=std_logic lab=ctrl}
N 2220 330 2220 360 {lab=vss}
C {devices/lab_pin.sym} 2220 360 0 1 {name=l74 sig_type=std_logic lab=vss}
N 2220 300 2320 300 {lab=vss}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l75 sig_type=std_logic lab=vss}
T {W/L 165/1, 172 uA at 0.3 V, gate driven by the CMFB} 2090 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -420 0 0 {name=MTN
W=340
L=1
nf=34
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2620 -450 2620 -480 {lab=vdd}
C {devices/lab_pin.sym} 2620 -480 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 -420 0 0 {name=l77 sig_type=std_logic lab=vtop}
N 2620 -390 2620 -360 {lab=srcn}
C {devices/lab_pin.sym} 2620 -360 0 1 {name=l78 sig_type=std_logic lab=srcn}
N 2620 -420 2720 -420 {lab=vdd}
C {devices/lab_pin.sym} 2720 -420 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -180 0 0 {name=MCPN
W=400
L=1.5
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2620 -210 2620 -240 {lab=srcn}
C {devices/lab_pin.sym} 2620 -240 0 1 {name=l80 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 2580 -180 0 0 {name=l81 sig_type=std_logic lab=vcp}
N 2620 -150 2620 -120 {lab=outn}
C {devices/lab_pin.sym} 2620 -120 0 1 {name=l82 sig_type=std_logic lab=outn}
N 2620 -180 2720 -180 {lab=vdd}
C {devices/lab_pin.sym} 2720 -180 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 60 0 0 {name=MCNN
W=45
L=0.7
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2620 30 2620 0 {lab=outn}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l84 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2580 60 0 0 {name=l85 sig_type=std_logic lab=vcn}
N 2620 90 2620 120 {lab=foldn}
C {devices/lab_pin.sym} 2620 120 0 1 {name=l86 sig_type=std_logic lab=foldn}
N 2620 60 2720 60 {lab=vss}
C {devices/lab_pin.sym} 2720 60 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 300 0 0 {name=MSN
W=165
L=1
nf=33
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2620 270 2620 240 {lab=foldn}
C {devices/lab_pin.sym} 2620 240 0 1 {name=l88 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l89 sig_type=std_logic lab=ctrl}
N 2620 330 2620 360 {lab=vss}
C {devices/lab_pin.sym} 2620 360 0 1 {name=l90 sig_type=std_logic lab=vss}
N 2620 300 2720 300 {lab=vss}
C {devices/lab_pin.sym} 2720 300 0 1 {name=l91 sig_type=std_logic lab=vss}
T {Switched-capacitor CMFB} 3150 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -420 0 0 {name=CCP model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
N 3200 -450 3200 -480 {lab=cmfb}
C {devices/lab_pin.sym} 3200 -480 0 1 {name=l92 sig_type=std_logic lab=cmfb}
N 3200 -390 3200 -360 {lab=outp}
C {devices/lab_pin.sym} 3200 -360 0 1 {name=l93 sig_type=std_logic lab=outp}
T {100 fF sense cap, bottom plate on the output} 3110 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -420 0 0 {name=CCN model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
N 3500 -450 3500 -480 {lab=cmfb}
C {devices/lab_pin.sym} 3500 -480 0 1 {name=l94 sig_type=std_logic lab=cmfb}
N 3500 -390 3500 -360 {lab=outn}
C {devices/lab_pin.sym} 3500 -360 0 1 {name=l95 sig_type=std_logic lab=outn}
C {sky130_fd_pr/res_generic_m1.sym} 3800 -420 0 0 {name=RTIE W=1 L=1 model=res_generic_m1 mult=1}
N 3800 -450 3800 -480 {lab=cmfb}
C {devices/lab_pin.sym} 3800 -480 0 1 {name=l96 sig_type=std_logic lab=cmfb}
N 3800 -390 3800 -360 {lab=ctrl}
C {devices/lab_pin.sym} 3800 -360 0 1 {name=l97 sig_type=std_logic lab=ctrl}
T {metal tie, the testbench breaks the CM loop here} 3690 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -160 0 0 {name=CSAP model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
N 3200 -190 3200 -220 {lab=tap}
C {devices/lab_pin.sym} 3200 -220 0 1 {name=l98 sig_type=std_logic lab=tap}
N 3200 -130 3200 -100 {lab=sap}
C {devices/lab_pin.sym} 3200 -100 0 1 {name=l99 sig_type=std_logic lab=sap}
T {50 fF refresh cap, one unit} 3110 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 -160 0 0 {name=MOAPN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 3420 -190 3420 -220 {lab=outp}
C {devices/lab_pin.sym} 3420 -220 0 1 {name=l100 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3380 -160 0 0 {name=l101 sig_type=std_logic lab=p2}
N 3420 -130 3420 -100 {lab=sap}
C {devices/lab_pin.sym} 3420 -100 0 1 {name=l102 sig_type=std_logic lab=sap}
N 3420 -160 3520 -160 {lab=vss}
C {devices/lab_pin.sym} 3520 -160 0 1 {name=l103 sig_type=std_logic lab=vss}
T {W/L 1/0.15 LVT} 3290 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 -160 0 0 {name=MOAPP
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 3700 -190 3700 -220 {lab=outp}
C {devices/lab_pin.sym} 3700 -220 0 1 {name=l104 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3660 -160 0 0 {name=l105 sig_type=std_logic lab=p2b}
N 3700 -130 3700 -100 {lab=sap}
C {devices/lab_pin.sym} 3700 -100 0 1 {name=l106 sig_type=std_logic lab=sap}
N 3700 -160 3800 -160 {lab=vdd}
C {devices/lab_pin.sym} 3800 -160 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {W/L 2/0.35 LVT, the pair passes 0.45 to 1.35 V} 3570 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 80 0 0 {name=MVAPN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 3420 50 3420 20 {lab=vcm}
C {devices/lab_pin.sym} 3420 20 0 1 {name=l108 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3380 80 0 0 {name=l109 sig_type=std_logic lab=p1}
N 3420 110 3420 140 {lab=sap}
C {devices/lab_pin.sym} 3420 140 0 1 {name=l110 sig_type=std_logic lab=sap}
N 3420 80 3520 80 {lab=vss}
C {devices/lab_pin.sym} 3520 80 0 1 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 80 0 0 {name=MVAPP
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 3700 50 3700 20 {lab=vcm}
C {devices/lab_pin.sym} 3700 20 0 1 {name=l112 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3660 80 0 0 {name=l113 sig_type=std_logic lab=p1b}
N 3700 110 3700 140 {lab=sap}
C {devices/lab_pin.sym} 3700 140 0 1 {name=l114 sig_type=std_logic lab=sap}
N 3700 80 3800 80 {lab=vdd}
C {devices/lab_pin.sym} 3800 80 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 320 0 0 {name=MFAP
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 3420 290 3420 260 {lab=cmfb}
C {devices/lab_pin.sym} 3420 260 0 1 {name=l116 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 3380 320 0 0 {name=l117 sig_type=std_logic lab=p2}
N 3420 350 3420 380 {lab=tap}
C {devices/lab_pin.sym} 3420 380 0 1 {name=l118 sig_type=std_logic lab=tap}
N 3420 320 3520 320 {lab=vss}
C {devices/lab_pin.sym} 3520 320 0 1 {name=l119 sig_type=std_logic lab=vss}
T {W/L 0.5/0.15, passes 0.6 to 0.7 V, small to limit injected charge} 3290 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3680 320 0 0 {name=MRAP
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 3700 290 3700 260 {lab=vcmb}
C {devices/lab_pin.sym} 3700 260 0 1 {name=l120 sig_type=std_logic lab=vcmb}
C {devices/lab_pin.sym} 3660 320 0 0 {name=l121 sig_type=std_logic lab=p1}
N 3700 350 3700 380 {lab=tap}
C {devices/lab_pin.sym} 3700 380 0 1 {name=l122 sig_type=std_logic lab=tap}
N 3700 320 3800 320 {lab=vss}
C {devices/lab_pin.sym} 3800 320 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3960 -160 0 0 {name=CSAN model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
N 3960 -190 3960 -220 {lab=tan}
C {devices/lab_pin.sym} 3960 -220 0 1 {name=l124 sig_type=std_logic lab=tan}
N 3960 -130 3960 -100 {lab=san}
C {devices/lab_pin.sym} 3960 -100 0 1 {name=l125 sig_type=std_logic lab=san}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4160 -160 0 0 {name=MOANN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 4180 -190 4180 -220 {lab=outn}
C {devices/lab_pin.sym} 4180 -220 0 1 {name=l126 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 4140 -160 0 0 {name=l127 sig_type=std_logic lab=p2}
N 4180 -130 4180 -100 {lab=san}
C {devices/lab_pin.sym} 4180 -100 0 1 {name=l128 sig_type=std_logic lab=san}
N 4180 -160 4280 -160 {lab=vss}
C {devices/lab_pin.sym} 4280 -160 0 1 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4440 -160 0 0 {name=MOANP
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 4460 -190 4460 -220 {lab=outn}
C {devices/lab_pin.sym} 4460 -220 0 1 {name=l130 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 4420 -160 0 0 {name=l131 sig_type=std_logic lab=p2b}
N 4460 -130 4460 -100 {lab=san}
C {devices/lab_pin.sym} 4460 -100 0 1 {name=l132 sig_type=std_logic lab=san}
N 4460 -160 4560 -160 {lab=vdd}
C {devices/lab_pin.sym} 4560 -160 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4160 80 0 0 {name=MVANN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 4180 50 4180 20 {lab=vcm}
C {devices/lab_pin.sym} 4180 20 0 1 {name=l134 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 4140 80 0 0 {name=l135 sig_type=std_logic lab=p1}
N 4180 110 4180 140 {lab=san}
C {devices/lab_pin.sym} 4180 140 0 1 {name=l136 sig_type=std_logic lab=san}
N 4180 80 4280 80 {lab=vss}
C {devices/lab_pin.sym} 4280 80 0 1 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4440 80 0 0 {name=MVANP
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 4460 50 4460 20 {lab=vcm}
C {devices/lab_pin.sym} 4460 20 0 1 {name=l138 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 4420 80 0 0 {name=l139 sig_type=std_logic lab=p1b}
N 4460 110 4460 140 {lab=san}
C {devices/lab_pin.sym} 4460 140 0 1 {name=l140 sig_type=std_logic lab=san}
N 4460 80 4560 80 {lab=vdd}
C {devices/lab_pin.sym} 4560 80 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4160 320 0 0 {name=MFAN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 4180 290 4180 260 {lab=cmfb}
C {devices/lab_pin.sym} 4180 260 0 1 {name=l142 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 4140 320 0 0 {name=l143 sig_type=std_logic lab=p2}
N 4180 350 4180 380 {lab=tan}
C {devices/lab_pin.sym} 4180 380 0 1 {name=l144 sig_type=std_logic lab=tan}
N 4180 320 4280 320 {lab=vss}
C {devices/lab_pin.sym} 4280 320 0 1 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4440 320 0 0 {name=MRAN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 4460 290 4460 260 {lab=vcmb}
C {devices/lab_pin.sym} 4460 260 0 1 {name=l146 sig_type=std_logic lab=vcmb}
C {devices/lab_pin.sym} 4420 320 0 0 {name=l147 sig_type=std_logic lab=p1}
N 4460 350 4460 380 {lab=tan}
C {devices/lab_pin.sym} 4460 380 0 1 {name=l148 sig_type=std_logic lab=tan}
N 4460 320 4560 320 {lab=vss}
C {devices/lab_pin.sym} 4560 320 0 1 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4720 -160 0 0 {name=CSBP model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
N 4720 -190 4720 -220 {lab=tbp}
C {devices/lab_pin.sym} 4720 -220 0 1 {name=l150 sig_type=std_logic lab=tbp}
N 4720 -130 4720 -100 {lab=sbp}
C {devices/lab_pin.sym} 4720 -100 0 1 {name=l151 sig_type=std_logic lab=sbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4920 -160 0 0 {name=MOBPN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 4940 -190 4940 -220 {lab=outp}
C {devices/lab_pin.sym} 4940 -220 0 1 {name=l152 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 4900 -160 0 0 {name=l153 sig_type=std_logic lab=p1}
N 4940 -130 4940 -100 {lab=sbp}
C {devices/lab_pin.sym} 4940 -100 0 1 {name=l154 sig_type=std_logic lab=sbp}
N 4940 -160 5040 -160 {lab=vss}
C {devices/lab_pin.sym} 5040 -160 0 1 {name=l155 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 -160 0 0 {name=MOBPP
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 5220 -190 5220 -220 {lab=outp}
C {devices/lab_pin.sym} 5220 -220 0 1 {name=l156 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 5180 -160 0 0 {name=l157 sig_type=std_logic lab=p1b}
N 5220 -130 5220 -100 {lab=sbp}
C {devices/lab_pin.sym} 5220 -100 0 1 {name=l158 sig_type=std_logic lab=sbp}
N 5220 -160 5320 -160 {lab=vdd}
C {devices/lab_pin.sym} 5320 -160 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4920 80 0 0 {name=MVBPN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 4940 50 4940 20 {lab=vcm}
C {devices/lab_pin.sym} 4940 20 0 1 {name=l160 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 4900 80 0 0 {name=l161 sig_type=std_logic lab=p2}
N 4940 110 4940 140 {lab=sbp}
C {devices/lab_pin.sym} 4940 140 0 1 {name=l162 sig_type=std_logic lab=sbp}
N 4940 80 5040 80 {lab=vss}
C {devices/lab_pin.sym} 5040 80 0 1 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 80 0 0 {name=MVBPP
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 5220 50 5220 20 {lab=vcm}
C {devices/lab_pin.sym} 5220 20 0 1 {name=l164 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 5180 80 0 0 {name=l165 sig_type=std_logic lab=p2b}
N 5220 110 5220 140 {lab=sbp}
C {devices/lab_pin.sym} 5220 140 0 1 {name=l166 sig_type=std_logic lab=sbp}
N 5220 80 5320 80 {lab=vdd}
C {devices/lab_pin.sym} 5320 80 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4920 320 0 0 {name=MFBP
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 4940 290 4940 260 {lab=cmfb}
C {devices/lab_pin.sym} 4940 260 0 1 {name=l168 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 4900 320 0 0 {name=l169 sig_type=std_logic lab=p1}
N 4940 350 4940 380 {lab=tbp}
C {devices/lab_pin.sym} 4940 380 0 1 {name=l170 sig_type=std_logic lab=tbp}
N 4940 320 5040 320 {lab=vss}
C {devices/lab_pin.sym} 5040 320 0 1 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 320 0 0 {name=MRBP
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 5220 290 5220 260 {lab=vcmb}
C {devices/lab_pin.sym} 5220 260 0 1 {name=l172 sig_type=std_logic lab=vcmb}
C {devices/lab_pin.sym} 5180 320 0 0 {name=l173 sig_type=std_logic lab=p2}
N 5220 350 5220 380 {lab=tbp}
C {devices/lab_pin.sym} 5220 380 0 1 {name=l174 sig_type=std_logic lab=tbp}
N 5220 320 5320 320 {lab=vss}
C {devices/lab_pin.sym} 5320 320 0 1 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5480 -160 0 0 {name=CSBN model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
N 5480 -190 5480 -220 {lab=tbn}
C {devices/lab_pin.sym} 5480 -220 0 1 {name=l176 sig_type=std_logic lab=tbn}
N 5480 -130 5480 -100 {lab=sbn}
C {devices/lab_pin.sym} 5480 -100 0 1 {name=l177 sig_type=std_logic lab=sbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5680 -160 0 0 {name=MOBNN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 5700 -190 5700 -220 {lab=outn}
C {devices/lab_pin.sym} 5700 -220 0 1 {name=l178 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 5660 -160 0 0 {name=l179 sig_type=std_logic lab=p1}
N 5700 -130 5700 -100 {lab=sbn}
C {devices/lab_pin.sym} 5700 -100 0 1 {name=l180 sig_type=std_logic lab=sbn}
N 5700 -160 5800 -160 {lab=vss}
C {devices/lab_pin.sym} 5800 -160 0 1 {name=l181 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5960 -160 0 0 {name=MOBNP
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 5980 -190 5980 -220 {lab=outn}
C {devices/lab_pin.sym} 5980 -220 0 1 {name=l182 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 5940 -160 0 0 {name=l183 sig_type=std_logic lab=p1b}
N 5980 -130 5980 -100 {lab=sbn}
C {devices/lab_pin.sym} 5980 -100 0 1 {name=l184 sig_type=std_logic lab=sbn}
N 5980 -160 6080 -160 {lab=vdd}
C {devices/lab_pin.sym} 6080 -160 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5680 80 0 0 {name=MVBNN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 5700 50 5700 20 {lab=vcm}
C {devices/lab_pin.sym} 5700 20 0 1 {name=l186 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 5660 80 0 0 {name=l187 sig_type=std_logic lab=p2}
N 5700 110 5700 140 {lab=sbn}
C {devices/lab_pin.sym} 5700 140 0 1 {name=l188 sig_type=std_logic lab=sbn}
N 5700 80 5800 80 {lab=vss}
C {devices/lab_pin.sym} 5800 80 0 1 {name=l189 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5960 80 0 0 {name=MVBNP
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 5980 50 5980 20 {lab=vcm}
C {devices/lab_pin.sym} 5980 20 0 1 {name=l190 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 5940 80 0 0 {name=l191 sig_type=std_logic lab=p2b}
N 5980 110 5980 140 {lab=sbn}
C {devices/lab_pin.sym} 5980 140 0 1 {name=l192 sig_type=std_logic lab=sbn}
N 5980 80 6080 80 {lab=vdd}
C {devices/lab_pin.sym} 6080 80 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5680 320 0 0 {name=MFBN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 5700 290 5700 260 {lab=cmfb}
C {devices/lab_pin.sym} 5700 260 0 1 {name=l194 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 5660 320 0 0 {name=l195 sig_type=std_logic lab=p1}
N 5700 350 5700 380 {lab=tbn}
C {devices/lab_pin.sym} 5700 380 0 1 {name=l196 sig_type=std_logic lab=tbn}
N 5700 320 5800 320 {lab=vss}
C {devices/lab_pin.sym} 5800 320 0 1 {name=l197 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5960 320 0 0 {name=MRBN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 5980 290 5980 260 {lab=vcmb}
C {devices/lab_pin.sym} 5980 260 0 1 {name=l198 sig_type=std_logic lab=vcmb}
C {devices/lab_pin.sym} 5940 320 0 0 {name=l199 sig_type=std_logic lab=p2}
N 5980 350 5980 380 {lab=tbn}
C {devices/lab_pin.sym} 5980 380 0 1 {name=l200 sig_type=std_logic lab=tbn}
N 5980 320 6080 320 {lab=vss}
C {devices/lab_pin.sym} 6080 320 0 1 {name=l201 sig_type=std_logic lab=vss}
T {Set A refreshes on p1 and senses on p2, set B the other way round, so the load is the same in both phases.} 3200 470 0 0 0.25 0.25 {}
