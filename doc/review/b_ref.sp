Candidate full-scale references for the vcm DAC and the ratio of two poly resistors
.include corner.spice
vsupply vdd 0 {supply}

* NFET DIODE, 4 FINGERS OF 2 UM AT L = 1 UM, AT 0.9, 1.0 AND 1.1 TIMES 2 UA
.subckt ndiode d
x1 d d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
x2 d d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
x3 d d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
x4 d d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.ends
in09 vdd n09 1.8u
in10 vdd n10 2.0u
in11 vdd n11 2.2u
xn09 n09 ndiode
xn10 n10 ndiode
xn11 n11 ndiode

* PFET DIODE, 4 FINGERS OF 1 UM AT L = 1 UM
.subckt pdiode d vdd
x1 d d vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
x2 d d vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
x3 d d vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
x4 d d vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
.ends
ip09 p09 0 1.8u
ip10 p10 0 2.0u
ip11 p11 0 2.2u
xp09 p09 vdd pdiode
xp10 p10 vdd pdiode
xp11 p11 vdd pdiode

* DELTA VGS, ONE FINGER AGAINST 8 FINGERS, 1 UA EACH
iu1 vdd u1 1u
xu1 u1 u1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
iu8 vdd u8 1u
xu8 u8 ndiode
xu8b u8 ndiode

* POLY RESISTOR PAIRS AT 9 UA
* 0p35 at L = 100 um against 0p69 at L = 200 um and against ten 0p35 of L = 10 um in series
ir1 0 r1 9u
xr1 r1 0 0 sky130_fd_pr__res_high_po_0p35 l=100
ir2 0 r2 9u
xr2 r2 0 0 sky130_fd_pr__res_high_po_0p69 l=200
ir3 0 s0 9u
xs1 s0 s1 0 sky130_fd_pr__res_high_po_0p35 l=10
xs2 s1 s2 0 sky130_fd_pr__res_high_po_0p35 l=10
xs3 s2 s3 0 sky130_fd_pr__res_high_po_0p35 l=10
xs4 s3 s4 0 sky130_fd_pr__res_high_po_0p35 l=10
xs5 s4 s5 0 sky130_fd_pr__res_high_po_0p35 l=10
xs6 s5 s6 0 sky130_fd_pr__res_high_po_0p35 l=10
xs7 s6 s7 0 sky130_fd_pr__res_high_po_0p35 l=10
xs8 s7 s8 0 sky130_fd_pr__res_high_po_0p35 l=10
xs9 s8 s9 0 sky130_fd_pr__res_high_po_0p35 l=10
xs10 s9 0 0 sky130_fd_pr__res_high_po_0p35 l=10

.control
dc temp -40 85 1
let vsg09 = v(vdd) - v(p09)
let vsg10 = v(vdd) - v(p10)
let vsg11 = v(vdd) - v(p11)
let dvgs = v(u1) - v(u8)
let r100 = v(r1) / 9u
let r0p69 = v(r2) / 9u
let rseg = v(s0) / 9u
foreach celsius -40 27 85
  meas dc a1 find v(n09) at=$celsius
  meas dc a2 find v(n10) at=$celsius
  meas dc a3 find v(n11) at=$celsius
  meas dc b1 find vsg09 at=$celsius
  meas dc b2 find vsg10 at=$celsius
  meas dc b3 find vsg11 at=$celsius
  meas dc c1 find dvgs at=$celsius
  meas dc d1 find r100 at=$celsius
  meas dc d2 find r0p69 at=$celsius
  meas dc d3 find rseg at=$celsius
  echo "res ref temp=$celsius vgs09=$&a1 vgs10=$&a2 vgs11=$&a3 vsg09=$&b1 vsg10=$&b2 vsg11=$&b3 dvgs=$&c1"
  echo "res ratio temp=$celsius r0p35_l100=$&d1 r0p69_l200=$&d2 r0p35_10x10=$&d3"
end
quit
.endc
.end
