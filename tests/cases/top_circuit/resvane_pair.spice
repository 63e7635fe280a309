* A made-up pair for the tests of post/top.py: each gate on the other's drain.
.subckt resvane_pair TP TN VSS
XM1 TP TN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 TN TP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends resvane_pair
