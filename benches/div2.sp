* Resvane divide-by-two bench: resvane_div2 from EN, clocked at 1.5, 2.14 and 3.0 GHz
.include ../circuit/resvane_div2.spice
.param fin=2.14e9 ten=5n
.csparam tstop={ten+25n}

* supplies
VDDD vddd 0 {vdd}
VDDR vddr 0 {vdd}
VDDL vddl 0 {vdd}

* clock: 400 mVpp differential behind 460 ohm a side
VCKP ckps 0 sin({vdd-0.2} 0.1 {fin} 0 0 0)
VCKN ckns 0 sin({vdd-0.2} 0.1 {fin} 0 0 180)
RCKP ckps ckp 460
RCKN ckns ckn 460

VEN enr 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
REN enr en 200

* reference source
* A wide-swing cascoded PMOS mirror on its own supply, as a PLL's reference would be. The ideal
* 100 uA flows only in the source's own input branch.
IRS nrb 0 100u
XRRB nrg nrb sky130_fd_pr__res_generic_po w=1 l=36
XMR1 nrx nrg vddr vddr sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=52.9 ps=52.9
XMR2 nry nrg vddr vddr sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=52.9 ps=52.9
XMR3 nrg nrb nrx vddr sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=95.2 ps=95.2
XMR4 irs nrb nry vddr sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=95.2 ps=95.2
VIREF irs iref 0

XDUT vddd 0 en iref ckp ckn ip in qp qn resvane_div2

* next stage inputs
* Each output drives a replica of the block's own track pair, its tail mirrored 3:1 as the next
* stage's track clock device, on the bench supply VDDL.
ILB vddl nlb 100u
XMLB nlb nlb 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XMLIP vddl ip sli 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
XMLIN vddl in sli 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
XMLIT sli nlb 0 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.7 ps=34.3
XMLQP vddl qp slq 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
XMLQN vddl qn slq 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
XMLQT slq nlb 0 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.7 ps=34.3

.save v(vddd) v(en) v(iref) v(ckp) v(ckn) v(ip) v(in) v(qp) v(qn) i(vddd) i(viref)
.save v(xdut.nr) v(xdut.nb) v(xdut.nbs) v(xdut.cgp) v(xdut.cgn) v(xdut.enb) v(xdut.enq)
.save v(xdut.enp)
.save v(xdut.smt) v(xdut.smh) v(xdut.emt) v(xdut.emh) v(xdut.sst) v(xdut.ssh) v(xdut.est)
.save v(xdut.esh)

.control
set wr_singlescale
set wr_vecnames
set innets = ( nr nb nbs cgp cgn enb enq enp smt smh emt emh sst ssh est esh )

* each clock frequency
foreach f 1.5e9 3.0e9 2.14e9
  alterparam fin=$f
  reset
  tran 2p $&tstop 0 2p
  let vi = v(ip)-v(in)
  let vq = v(qp)-v(qn)
  let ivddd = -i(vddd)
  let en = v(en)
  let ckg = v(xdut.cgp)-v(xdut.cgn)
  let ckin = v(ckp)-v(ckn)
  let iiref = i(viref)
  wrdata div2_{$f}.dat en vi vq ivddd ckin ckg iiref
end

* device nets, at 2.14 GHz only
let vddd = v(vddd)
let vssd = 0*v(vddd)
let iref = v(iref)
let ckp = v(ckp)
let ckn = v(ckn)
let ip = v(ip)
let in = v(in)
let qp = v(qp)
let qn = v(qn)
foreach n $innets
  let $n = v(xdut.$n)
end
wrdata div2v.dat vddd vssd en iref ckp ckn ip in qp qn $innets
.endc
.end
