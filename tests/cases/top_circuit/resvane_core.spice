* A made-up core for the tests of post/top.py's device voltages (tests/test_post_top.py): two
* blocks, each with inner nets; the core's own net NB joins them.
.subckt resvane_core VDD VSS TP TN OUT
XPAIR TP TN VSS resvane_pair
XBUF VDD VSS TP OUT NB resvane_buf
.ends resvane_core
