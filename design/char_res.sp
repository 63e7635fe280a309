Resvane plane bench: sky130_fd_pr__res_generic_m5 strip, the coil's series loss against corner
* Run by design/plane.py at tt and at ss_hot; it rewrites the three corner lines below (.param vdd, .temp, .lib).
* Output: "RES ohm" for a 10 um x 1000 um strip (a coil trace width; only the ratio is used).
.param vdd=1.2
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* 10 um wide: the coil's trace width, so the kit's width bias (dw) is weighed as on the coil.
rm5 a 0 sky130_fd_pr__res_generic_m5 w=10 l=1000
v1 a 0 dc 1

.control
op
let rr = -1/i(v1)
echo "RES $&rr"
.endc
.end
