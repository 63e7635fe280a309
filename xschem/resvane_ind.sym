v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist resvane_ind"
template="name=X1"}
V {}
S {}
E {}
B 4 -60 -20 60 60 {}
T {resvane_ind} -50 65 0 0 0.3 0.3 {}
T {@name} -50 -35 0 0 0.3 0.3 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=TP dir=inout}
T {TP} 55 -6 2 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=TN dir=inout}
T {TN} 55 14 2 1 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=CT dir=inout}
T {CT} 55 34 2 1 0.2 0.2 {}
