v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist maytap_@array"
template="name=X1 array=ci1"}
V {}
S {}
E {}
L 4 -20 -4 20 -4 {}
L 4 -20 4 20 4 {}
L 4 0 -30 0 -4 {}
L 4 0 4 0 30 {}
L 4 20 20 30 20 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=top dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=bottom dir=inout}
B 5 27.5 17.5 32.5 22.5 {name=vss dir=inout}
T {@array} 25 -15 0 0 0.2 0.2 {}
T {@name} 25 -30 0 0 0.2 0.2 {}
