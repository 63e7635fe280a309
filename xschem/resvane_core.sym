v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist resvane_core"
template="name=X1"}
V {}
S {}
E {}
B 4 -60 -20 60 140 {}
T {resvane_core} -50 145 0 0 0.3 0.3 {}
T {@name} -50 -35 0 0 0.3 0.3 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
T {VDD} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {VSS} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=EN dir=inout}
T {EN} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=IREF dir=inout}
T {IREF} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VCTRL dir=inout}
T {VCTRL} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=B0 dir=inout}
T {B0} -55 94 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=B1 dir=inout}
T {B1} -55 114 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=TP dir=inout}
T {TP} 55 -6 2 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=TN dir=inout}
T {TN} 55 14 2 1 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=CT dir=inout}
T {CT} 55 34 2 1 0.2 0.2 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=OUTP dir=inout}
T {OUTP} 55 54 2 1 0.2 0.2 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=OUTN dir=inout}
T {OUTN} 55 74 2 1 0.2 0.2 {}
