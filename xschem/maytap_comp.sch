v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with NAND SR latch} 0 -180 0 0 0.8 0.8 {}
T {out_p and out_n see the same inverter load in every latch state. A NAND input there loads them by state and gave more than 1 mV of memory.} 0 -500 0 0 0.3 0.3 {}
T {valid rises only once the latch agrees with the decision (set_p and qb low, or set_n and q low), so q and qb are settled when valid is asserted.} 0 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=P_vdd lab=vdd}
C {devices/iopin.sym} 0 40 0 0 {name=P_vss lab=vss}
C {devices/ipin.sym} 0 80 0 0 {name=P_clk lab=clk}
C {devices/ipin.sym} 0 120 0 0 {name=P_inp lab=inp}
C {devices/ipin.sym} 0 160 0 0 {name=P_inn lab=inn}
C {devices/opin.sym} 120 200 0 0 {name=P_q lab=q}
C {devices/opin.sym} 120 240 0 0 {name=P_qb lab=qb}
C {devices/opin.sym} 120 280 0 0 {name=P_valid lab=valid}
T {Input pair and tail} 500 -140 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M1
L=0.15
W=2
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
N 600 0 540 0 {lab=clk}
C {devices/lab_pin.sym} 540 0 0 0 {name=l1 lab=clk}
N 640 -30 640 -70 {lab=tail}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l2 lab=tail}
N 640 30 640 70 {lab=vss}
C {devices/lab_pin.sym} 640 70 0 1 {name=l3 lab=vss}
N 640 0 770 0 {lab=vss}
C {devices/lab_pin.sym} 770 0 0 1 {name=l4 lab=vss}
T {W/L 2/0.15, tail for sub-ns decisions at ss and -20 C} 840 -10 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=M2
L=0.25
W=3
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
N 600 200 540 200 {lab=inp}
C {devices/lab_pin.sym} 540 200 0 0 {name=l5 lab=inp}
N 640 170 640 130 {lab=drain_p}
C {devices/lab_pin.sym} 640 130 0 1 {name=l6 lab=drain_p}
N 640 230 640 270 {lab=tail}
C {devices/lab_pin.sym} 640 270 0 1 {name=l7 lab=tail}
N 640 200 770 200 {lab=vss}
C {devices/lab_pin.sym} 770 200 0 1 {name=l8 lab=vss}
T {W/L 3/0.25, gm for 10 mV in 2 ns, L above minimum for offset} 840 190 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 620 400 0 0 {name=M3
L=0.25
W=3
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
N 600 400 540 400 {lab=inn}
C {devices/lab_pin.sym} 540 400 0 0 {name=l9 lab=inn}
N 640 370 640 330 {lab=drain_n}
C {devices/lab_pin.sym} 640 330 0 1 {name=l10 lab=drain_n}
N 640 430 640 470 {lab=tail}
C {devices/lab_pin.sym} 640 470 0 1 {name=l11 lab=tail}
N 640 400 770 400 {lab=vss}
C {devices/lab_pin.sym} 770 400 0 1 {name=l12 lab=vss}
T {W/L 3/0.25, gm for 10 mV in 2 ns, L above minimum for offset} 840 390 0 0 0.25 0.25 {layer=4}
T {Regenerative pairs (out_p falls when inp > inn)} 1260 -140 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=M4
L=0.15
W=1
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
N 1360 0 1300 0 {lab=out_n}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l13 lab=out_n}
N 1400 -30 1400 -70 {lab=out_p}
C {devices/lab_pin.sym} 1400 -70 0 1 {name=l14 lab=out_p}
N 1400 30 1400 70 {lab=drain_p}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l15 lab=drain_p}
N 1400 0 1530 0 {lab=vss}
C {devices/lab_pin.sym} 1530 0 0 1 {name=l16 lab=vss}
T {W/L 1/0.15, regeneration speed} 1600 -10 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1380 200 0 0 {name=M5
L=0.15
W=1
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
N 1360 200 1300 200 {lab=out_p}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l17 lab=out_p}
N 1400 170 1400 130 {lab=out_n}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l18 lab=out_n}
N 1400 230 1400 270 {lab=drain_n}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l19 lab=drain_n}
N 1400 200 1530 200 {lab=vss}
C {devices/lab_pin.sym} 1530 200 0 1 {name=l20 lab=vss}
T {W/L 1/0.15, regeneration speed} 1600 190 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1380 400 0 0 {name=M6
L=0.15
W=1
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
N 1360 400 1300 400 {lab=out_n}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l21 lab=out_n}
N 1400 370 1400 330 {lab=vdd}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l22 lab=vdd}
N 1400 430 1400 470 {lab=out_p}
C {devices/lab_pin.sym} 1400 470 0 1 {name=l23 lab=out_p}
N 1400 400 1530 400 {lab=vdd}
C {devices/lab_pin.sym} 1530 400 0 1 {name=l24 lab=vdd}
T {W/L 1/0.15, regeneration speed, restores the losing side} 1600 390 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1380 600 0 0 {name=M7
L=0.15
W=1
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
N 1360 600 1300 600 {lab=out_p}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l25 lab=out_p}
N 1400 570 1400 530 {lab=vdd}
C {devices/lab_pin.sym} 1400 530 0 1 {name=l26 lab=vdd}
N 1400 630 1400 670 {lab=out_n}
C {devices/lab_pin.sym} 1400 670 0 1 {name=l27 lab=out_n}
N 1400 600 1530 600 {lab=vdd}
C {devices/lab_pin.sym} 1530 600 0 1 {name=l28 lab=vdd}
T {W/L 1/0.15, regeneration speed, restores the losing side} 1600 590 0 0 0.25 0.25 {layer=4}
T {Reset to vdd while clk is low} 2020 -140 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 0 0 0 {name=M8
L=0.15
W=0.5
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
N 2120 0 2060 0 {lab=clk}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l29 lab=clk}
N 2160 -30 2160 -70 {lab=vdd}
C {devices/lab_pin.sym} 2160 -70 0 1 {name=l30 lab=vdd}
N 2160 30 2160 70 {lab=out_p}
C {devices/lab_pin.sym} 2160 70 0 1 {name=l31 lab=out_p}
N 2160 0 2290 0 {lab=vdd}
C {devices/lab_pin.sym} 2290 0 0 1 {name=l32 lab=vdd}
T {W/L 0.5/0.15, precharges 10 fF well within the 120 ns reset} 2360 -10 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2140 200 0 0 {name=M9
L=0.15
W=0.5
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
N 2120 200 2060 200 {lab=clk}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l33 lab=clk}
N 2160 170 2160 130 {lab=vdd}
C {devices/lab_pin.sym} 2160 130 0 1 {name=l34 lab=vdd}
N 2160 230 2160 270 {lab=out_n}
C {devices/lab_pin.sym} 2160 270 0 1 {name=l35 lab=out_n}
N 2160 200 2290 200 {lab=vdd}
C {devices/lab_pin.sym} 2290 200 0 1 {name=l36 lab=vdd}
T {W/L 0.5/0.15, precharges 10 fF well within the 120 ns reset} 2360 190 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2140 400 0 0 {name=M10
L=0.15
W=0.5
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
N 2120 400 2060 400 {lab=clk}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l37 lab=clk}
N 2160 370 2160 330 {lab=vdd}
C {devices/lab_pin.sym} 2160 330 0 1 {name=l38 lab=vdd}
N 2160 430 2160 470 {lab=drain_p}
C {devices/lab_pin.sym} 2160 470 0 1 {name=l39 lab=drain_p}
N 2160 400 2290 400 {lab=vdd}
C {devices/lab_pin.sym} 2290 400 0 1 {name=l40 lab=vdd}
T {W/L 0.5/0.15, precharges 10 fF well within the 120 ns reset} 2360 390 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2140 600 0 0 {name=M11
L=0.15
W=0.5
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
N 2120 600 2060 600 {lab=clk}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l41 lab=clk}
N 2160 570 2160 530 {lab=vdd}
C {devices/lab_pin.sym} 2160 530 0 1 {name=l42 lab=vdd}
N 2160 630 2160 670 {lab=drain_n}
C {devices/lab_pin.sym} 2160 670 0 1 {name=l43 lab=drain_n}
N 2160 600 2290 600 {lab=vdd}
C {devices/lab_pin.sym} 2290 600 0 1 {name=l44 lab=vdd}
T {W/L 0.5/0.15, precharges 10 fF well within the 120 ns reset} 2360 590 0 0 0.25 0.25 {layer=4}
T {Output buffers} 2780 -140 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=M12
L=0.15
W=0.84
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
N 2880 0 2820 0 {lab=out_p}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l45 lab=out_p}
N 2920 -30 2920 -70 {lab=vdd}
C {devices/lab_pin.sym} 2920 -70 0 1 {name=l46 lab=vdd}
N 2920 30 2920 70 {lab=fell_p}
C {devices/lab_pin.sym} 2920 70 0 1 {name=l47 lab=fell_p}
N 2920 0 3050 0 {lab=vdd}
C {devices/lab_pin.sym} 3050 0 0 1 {name=l48 lab=vdd}
T {W/L 0.84/0.15, minimum, same load on both outputs in every state} 3120 -10 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2900 200 0 0 {name=M13
L=0.15
W=0.42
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
N 2880 200 2820 200 {lab=out_p}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l49 lab=out_p}
N 2920 170 2920 130 {lab=fell_p}
C {devices/lab_pin.sym} 2920 130 0 1 {name=l50 lab=fell_p}
N 2920 230 2920 270 {lab=vss}
C {devices/lab_pin.sym} 2920 270 0 1 {name=l51 lab=vss}
N 2920 200 3050 200 {lab=vss}
C {devices/lab_pin.sym} 3050 200 0 1 {name=l52 lab=vss}
T {W/L 0.42/0.15, minimum, same load on both outputs in every state} 3120 190 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2900 400 0 0 {name=M14
L=0.15
W=1.68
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
N 2880 400 2820 400 {lab=fell_p}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l53 lab=fell_p}
N 2920 370 2920 330 {lab=vdd}
C {devices/lab_pin.sym} 2920 330 0 1 {name=l54 lab=vdd}
N 2920 430 2920 470 {lab=set_p}
C {devices/lab_pin.sym} 2920 470 0 1 {name=l55 lab=set_p}
N 2920 400 3050 400 {lab=vdd}
C {devices/lab_pin.sym} 3050 400 0 1 {name=l56 lab=vdd}
T {W/L 1.68/0.15, drives the latch and the valid gate} 3120 390 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2900 600 0 0 {name=M15
L=0.15
W=0.84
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
N 2880 600 2820 600 {lab=fell_p}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l57 lab=fell_p}
N 2920 570 2920 530 {lab=set_p}
C {devices/lab_pin.sym} 2920 530 0 1 {name=l58 lab=set_p}
N 2920 630 2920 670 {lab=vss}
C {devices/lab_pin.sym} 2920 670 0 1 {name=l59 lab=vss}
N 2920 600 3050 600 {lab=vss}
C {devices/lab_pin.sym} 3050 600 0 1 {name=l60 lab=vss}
T {W/L 0.84/0.15, drives the latch and the valid gate} 3120 590 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2900 800 0 0 {name=M16
L=0.15
W=0.84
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
N 2880 800 2820 800 {lab=out_n}
C {devices/lab_pin.sym} 2820 800 0 0 {name=l61 lab=out_n}
N 2920 770 2920 730 {lab=vdd}
C {devices/lab_pin.sym} 2920 730 0 1 {name=l62 lab=vdd}
N 2920 830 2920 870 {lab=fell_n}
C {devices/lab_pin.sym} 2920 870 0 1 {name=l63 lab=fell_n}
N 2920 800 3050 800 {lab=vdd}
C {devices/lab_pin.sym} 3050 800 0 1 {name=l64 lab=vdd}
T {W/L 0.84/0.15, minimum, same load on both outputs in every state} 3120 790 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1000 0 0 {name=M17
L=0.15
W=0.42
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
N 2880 1000 2820 1000 {lab=out_n}
C {devices/lab_pin.sym} 2820 1000 0 0 {name=l65 lab=out_n}
N 2920 970 2920 930 {lab=fell_n}
C {devices/lab_pin.sym} 2920 930 0 1 {name=l66 lab=fell_n}
N 2920 1030 2920 1070 {lab=vss}
C {devices/lab_pin.sym} 2920 1070 0 1 {name=l67 lab=vss}
N 2920 1000 3050 1000 {lab=vss}
C {devices/lab_pin.sym} 3050 1000 0 1 {name=l68 lab=vss}
T {W/L 0.42/0.15, minimum, same load on both outputs in every state} 3120 990 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1200 0 0 {name=M18
L=0.15
W=1.68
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
N 2880 1200 2820 1200 {lab=fell_n}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l69 lab=fell_n}
N 2920 1170 2920 1130 {lab=vdd}
C {devices/lab_pin.sym} 2920 1130 0 1 {name=l70 lab=vdd}
N 2920 1230 2920 1270 {lab=set_n}
C {devices/lab_pin.sym} 2920 1270 0 1 {name=l71 lab=set_n}
N 2920 1200 3050 1200 {lab=vdd}
C {devices/lab_pin.sym} 3050 1200 0 1 {name=l72 lab=vdd}
T {W/L 1.68/0.15, drives the latch and the valid gate} 3120 1190 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1400 0 0 {name=M19
L=0.15
W=0.84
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
N 2880 1400 2820 1400 {lab=fell_n}
C {devices/lab_pin.sym} 2820 1400 0 0 {name=l73 lab=fell_n}
N 2920 1370 2920 1330 {lab=set_n}
C {devices/lab_pin.sym} 2920 1330 0 1 {name=l74 lab=set_n}
N 2920 1430 2920 1470 {lab=vss}
C {devices/lab_pin.sym} 2920 1470 0 1 {name=l75 lab=vss}
N 2920 1400 3050 1400 {lab=vss}
C {devices/lab_pin.sym} 3050 1400 0 1 {name=l76 lab=vss}
T {W/L 0.84/0.15, drives the latch and the valid gate} 3120 1390 0 0 0.25 0.25 {layer=4}
T {NAND SR latch} 3540 -140 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 3660 0 0 0 {name=M20
L=0.15
W=1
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
N 3640 0 3580 0 {lab=set_p}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l77 lab=set_p}
N 3680 -30 3680 -70 {lab=vdd}
C {devices/lab_pin.sym} 3680 -70 0 1 {name=l78 lab=vdd}
N 3680 30 3680 70 {lab=q}
C {devices/lab_pin.sym} 3680 70 0 1 {name=l79 lab=q}
N 3680 0 3810 0 {lab=vdd}
C {devices/lab_pin.sym} 3810 0 0 1 {name=l80 lab=vdd}
T {W/L 1/0.15, drives about 40 fF of flip-flop and gating inputs} 3880 -10 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 3660 200 0 0 {name=M21
L=0.15
W=1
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
N 3640 200 3580 200 {lab=qb}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l81 lab=qb}
N 3680 170 3680 130 {lab=vdd}
C {devices/lab_pin.sym} 3680 130 0 1 {name=l82 lab=vdd}
N 3680 230 3680 270 {lab=q}
C {devices/lab_pin.sym} 3680 270 0 1 {name=l83 lab=q}
N 3680 200 3810 200 {lab=vdd}
C {devices/lab_pin.sym} 3810 200 0 1 {name=l84 lab=vdd}
T {W/L 1/0.15, drives about 40 fF of flip-flop and gating inputs} 3880 190 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 3660 400 0 0 {name=M22
L=0.15
W=1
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
N 3640 400 3580 400 {lab=set_p}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l85 lab=set_p}
N 3680 370 3680 330 {lab=q}
C {devices/lab_pin.sym} 3680 330 0 1 {name=l86 lab=q}
N 3680 430 3680 470 {lab=q_s1}
C {devices/lab_pin.sym} 3680 470 0 1 {name=l87 lab=q_s1}
N 3680 400 3810 400 {lab=vss}
C {devices/lab_pin.sym} 3810 400 0 1 {name=l88 lab=vss}
T {W/L 1/0.15, drives about 40 fF of flip-flop and gating inputs} 3880 390 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 3660 600 0 0 {name=M23
L=0.15
W=1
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
N 3640 600 3580 600 {lab=qb}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l89 lab=qb}
N 3680 570 3680 530 {lab=q_s1}
C {devices/lab_pin.sym} 3680 530 0 1 {name=l90 lab=q_s1}
N 3680 630 3680 670 {lab=vss}
C {devices/lab_pin.sym} 3680 670 0 1 {name=l91 lab=vss}
N 3680 600 3810 600 {lab=vss}
C {devices/lab_pin.sym} 3810 600 0 1 {name=l92 lab=vss}
T {W/L 1/0.15, drives about 40 fF of flip-flop and gating inputs} 3880 590 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 3660 800 0 0 {name=M24
L=0.15
W=1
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
N 3640 800 3580 800 {lab=set_n}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l93 lab=set_n}
N 3680 770 3680 730 {lab=vdd}
C {devices/lab_pin.sym} 3680 730 0 1 {name=l94 lab=vdd}
N 3680 830 3680 870 {lab=qb}
C {devices/lab_pin.sym} 3680 870 0 1 {name=l95 lab=qb}
N 3680 800 3810 800 {lab=vdd}
C {devices/lab_pin.sym} 3810 800 0 1 {name=l96 lab=vdd}
T {W/L 1/0.15, drives about 40 fF of flip-flop and gating inputs} 3880 790 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 3660 1000 0 0 {name=M25
L=0.15
W=1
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
N 3640 1000 3580 1000 {lab=q}
C {devices/lab_pin.sym} 3580 1000 0 0 {name=l97 lab=q}
N 3680 970 3680 930 {lab=vdd}
C {devices/lab_pin.sym} 3680 930 0 1 {name=l98 lab=vdd}
N 3680 1030 3680 1070 {lab=qb}
C {devices/lab_pin.sym} 3680 1070 0 1 {name=l99 lab=qb}
N 3680 1000 3810 1000 {lab=vdd}
C {devices/lab_pin.sym} 3810 1000 0 1 {name=l100 lab=vdd}
T {W/L 1/0.15, drives about 40 fF of flip-flop and gating inputs} 3880 990 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 3660 1200 0 0 {name=M26
L=0.15
W=1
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
N 3640 1200 3580 1200 {lab=set_n}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l101 lab=set_n}
N 3680 1170 3680 1130 {lab=qb}
C {devices/lab_pin.sym} 3680 1130 0 1 {name=l102 lab=qb}
N 3680 1230 3680 1270 {lab=qb_s1}
C {devices/lab_pin.sym} 3680 1270 0 1 {name=l103 lab=qb_s1}
N 3680 1200 3810 1200 {lab=vss}
C {devices/lab_pin.sym} 3810 1200 0 1 {name=l104 lab=vss}
T {W/L 1/0.15, drives about 40 fF of flip-flop and gating inputs} 3880 1190 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 3660 1400 0 0 {name=M27
L=0.15
W=1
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
N 3640 1400 3580 1400 {lab=q}
C {devices/lab_pin.sym} 3580 1400 0 0 {name=l105 lab=q}
N 3680 1370 3680 1330 {lab=qb_s1}
C {devices/lab_pin.sym} 3680 1330 0 1 {name=l106 lab=qb_s1}
N 3680 1430 3680 1470 {lab=vss}
C {devices/lab_pin.sym} 3680 1470 0 1 {name=l107 lab=vss}
N 3680 1400 3810 1400 {lab=vss}
C {devices/lab_pin.sym} 3810 1400 0 1 {name=l108 lab=vss}
T {W/L 1/0.15, drives about 40 fF of flip-flop and gating inputs} 3880 1390 0 0 0.25 0.25 {layer=4}
T {Decision valid (latch settled)} 4300 -140 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 4420 0 0 0 {name=M28
L=0.15
W=1.26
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
N 4400 0 4340 0 {lab=set_p}
C {devices/lab_pin.sym} 4340 0 0 0 {name=l109 lab=set_p}
N 4440 -30 4440 -70 {lab=vdd}
C {devices/lab_pin.sym} 4440 -70 0 1 {name=l110 lab=vdd}
N 4440 30 4440 70 {lab=valid_s1}
C {devices/lab_pin.sym} 4440 70 0 1 {name=l111 lab=valid_s1}
N 4440 0 4570 0 {lab=vdd}
C {devices/lab_pin.sym} 4570 0 0 1 {name=l112 lab=vdd}
T {W/L 1.26/0.15, small, loads the latch lightly} 4640 -10 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 4420 200 0 0 {name=M29
L=0.15
W=1.26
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
N 4400 200 4340 200 {lab=qb}
C {devices/lab_pin.sym} 4340 200 0 0 {name=l113 lab=qb}
N 4440 170 4440 130 {lab=valid_s1}
C {devices/lab_pin.sym} 4440 130 0 1 {name=l114 lab=valid_s1}
N 4440 230 4440 270 {lab=decided}
C {devices/lab_pin.sym} 4440 270 0 1 {name=l115 lab=decided}
N 4440 200 4570 200 {lab=vdd}
C {devices/lab_pin.sym} 4570 200 0 1 {name=l116 lab=vdd}
T {W/L 1.26/0.15, small, loads the latch lightly} 4640 190 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 4420 400 0 0 {name=M30
L=0.15
W=1.26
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
N 4400 400 4340 400 {lab=set_n}
C {devices/lab_pin.sym} 4340 400 0 0 {name=l117 lab=set_n}
N 4440 370 4440 330 {lab=vdd}
C {devices/lab_pin.sym} 4440 330 0 1 {name=l118 lab=vdd}
N 4440 430 4440 470 {lab=valid_s2}
C {devices/lab_pin.sym} 4440 470 0 1 {name=l119 lab=valid_s2}
N 4440 400 4570 400 {lab=vdd}
C {devices/lab_pin.sym} 4570 400 0 1 {name=l120 lab=vdd}
T {W/L 1.26/0.15, small, loads the latch lightly} 4640 390 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 4420 600 0 0 {name=M31
L=0.15
W=1.26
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
N 4400 600 4340 600 {lab=q}
C {devices/lab_pin.sym} 4340 600 0 0 {name=l121 lab=q}
N 4440 570 4440 530 {lab=valid_s2}
C {devices/lab_pin.sym} 4440 530 0 1 {name=l122 lab=valid_s2}
N 4440 630 4440 670 {lab=decided}
C {devices/lab_pin.sym} 4440 670 0 1 {name=l123 lab=decided}
N 4440 600 4570 600 {lab=vdd}
C {devices/lab_pin.sym} 4570 600 0 1 {name=l124 lab=vdd}
T {W/L 1.26/0.15, small, loads the latch lightly} 4640 590 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 4420 800 0 0 {name=M32
L=0.15
W=0.64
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
N 4400 800 4340 800 {lab=set_p}
C {devices/lab_pin.sym} 4340 800 0 0 {name=l125 lab=set_p}
N 4440 770 4440 730 {lab=decided}
C {devices/lab_pin.sym} 4440 730 0 1 {name=l126 lab=decided}
N 4440 830 4440 870 {lab=valid_s3}
C {devices/lab_pin.sym} 4440 870 0 1 {name=l127 lab=valid_s3}
N 4440 800 4570 800 {lab=vss}
C {devices/lab_pin.sym} 4570 800 0 1 {name=l128 lab=vss}
T {W/L 0.64/0.15, small, loads the latch lightly} 4640 790 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 4420 1000 0 0 {name=M33
L=0.15
W=0.64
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
N 4400 1000 4340 1000 {lab=qb}
C {devices/lab_pin.sym} 4340 1000 0 0 {name=l129 lab=qb}
N 4440 970 4440 930 {lab=decided}
C {devices/lab_pin.sym} 4440 930 0 1 {name=l130 lab=decided}
N 4440 1030 4440 1070 {lab=valid_s3}
C {devices/lab_pin.sym} 4440 1070 0 1 {name=l131 lab=valid_s3}
N 4440 1000 4570 1000 {lab=vss}
C {devices/lab_pin.sym} 4570 1000 0 1 {name=l132 lab=vss}
T {W/L 0.64/0.15, small, loads the latch lightly} 4640 990 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 4420 1200 0 0 {name=M34
L=0.15
W=0.64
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
N 4400 1200 4340 1200 {lab=set_n}
C {devices/lab_pin.sym} 4340 1200 0 0 {name=l133 lab=set_n}
N 4440 1170 4440 1130 {lab=valid_s3}
C {devices/lab_pin.sym} 4440 1130 0 1 {name=l134 lab=valid_s3}
N 4440 1230 4440 1270 {lab=vss}
C {devices/lab_pin.sym} 4440 1270 0 1 {name=l135 lab=vss}
N 4440 1200 4570 1200 {lab=vss}
C {devices/lab_pin.sym} 4570 1200 0 1 {name=l136 lab=vss}
T {W/L 0.64/0.15, small, loads the latch lightly} 4640 1190 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 4420 1400 0 0 {name=M35
L=0.15
W=0.64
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
N 4400 1400 4340 1400 {lab=q}
C {devices/lab_pin.sym} 4340 1400 0 0 {name=l137 lab=q}
N 4440 1370 4440 1330 {lab=valid_s3}
C {devices/lab_pin.sym} 4440 1330 0 1 {name=l138 lab=valid_s3}
N 4440 1430 4440 1470 {lab=vss}
C {devices/lab_pin.sym} 4440 1470 0 1 {name=l139 lab=vss}
N 4440 1400 4570 1400 {lab=vss}
C {devices/lab_pin.sym} 4570 1400 0 1 {name=l140 lab=vss}
T {W/L 0.64/0.15, small, loads the latch lightly} 4640 1390 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 4420 1600 0 0 {name=M36
L=0.15
W=0.84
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
N 4400 1600 4340 1600 {lab=decided}
C {devices/lab_pin.sym} 4340 1600 0 0 {name=l141 lab=decided}
N 4440 1570 4440 1530 {lab=vdd}
C {devices/lab_pin.sym} 4440 1530 0 1 {name=l142 lab=vdd}
N 4440 1630 4440 1670 {lab=decided_n}
C {devices/lab_pin.sym} 4440 1670 0 1 {name=l143 lab=decided_n}
N 4440 1600 4570 1600 {lab=vdd}
C {devices/lab_pin.sym} 4570 1600 0 1 {name=l144 lab=vdd}
T {W/L 0.84/0.15, minimum} 4640 1590 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 4420 1800 0 0 {name=M37
L=0.15
W=0.42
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
N 4400 1800 4340 1800 {lab=decided}
C {devices/lab_pin.sym} 4340 1800 0 0 {name=l145 lab=decided}
N 4440 1770 4440 1730 {lab=decided_n}
C {devices/lab_pin.sym} 4440 1730 0 1 {name=l146 lab=decided_n}
N 4440 1830 4440 1870 {lab=vss}
C {devices/lab_pin.sym} 4440 1870 0 1 {name=l147 lab=vss}
N 4440 1800 4570 1800 {lab=vss}
C {devices/lab_pin.sym} 4570 1800 0 1 {name=l148 lab=vss}
T {W/L 0.42/0.15, minimum} 4640 1790 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 4420 2000 0 0 {name=M38
L=0.15
W=1.68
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
N 4400 2000 4340 2000 {lab=decided_n}
C {devices/lab_pin.sym} 4340 2000 0 0 {name=l149 lab=decided_n}
N 4440 1970 4440 1930 {lab=vdd}
C {devices/lab_pin.sym} 4440 1930 0 1 {name=l150 lab=vdd}
N 4440 2030 4440 2070 {lab=valid}
C {devices/lab_pin.sym} 4440 2070 0 1 {name=l151 lab=valid}
N 4440 2000 4570 2000 {lab=vdd}
C {devices/lab_pin.sym} 4570 2000 0 1 {name=l152 lab=vdd}
T {W/L 1.68/0.15, drives the clock generator's valid input} 4640 1990 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 4420 2200 0 0 {name=M39
L=0.15
W=0.84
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
N 4400 2200 4340 2200 {lab=decided_n}
C {devices/lab_pin.sym} 4340 2200 0 0 {name=l153 lab=decided_n}
N 4440 2170 4440 2130 {lab=valid}
C {devices/lab_pin.sym} 4440 2130 0 1 {name=l154 lab=valid}
N 4440 2230 4440 2270 {lab=vss}
C {devices/lab_pin.sym} 4440 2270 0 1 {name=l155 lab=vss}
N 4440 2200 4570 2200 {lab=vss}
C {devices/lab_pin.sym} 4570 2200 0 1 {name=l156 lab=vss}
T {W/L 0.84/0.15, drives the clock generator's valid input} 4640 2190 0 0 0.25 0.25 {layer=4}
