v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist resvane_div2"
template="name=X1"}
V {}
S {}
E {}
B 4 -60 -20 60 120 {}
T {resvane_div2} -50 125 0 0 0.3 0.3 {}
T {@name} -50 -35 0 0 0.3 0.3 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDDD dir=inout}
T {VDDD} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSSD dir=inout}
T {VSSD} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=EN dir=inout}
T {EN} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=IREF dir=inout}
T {IREF} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=CKP dir=inout}
T {CKP} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=CKN dir=inout}
T {CKN} -55 94 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=IP dir=inout}
T {IP} 55 -6 2 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=IN dir=inout}
T {IN} 55 14 2 1 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=QP dir=inout}
T {QP} 55 34 2 1 0.2 0.2 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=QN dir=inout}
T {QN} 55 54 2 1 0.2 0.2 {}
