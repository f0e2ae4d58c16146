Pseudo-resistor half and start-up candidates at the input node, every terminal driven
.include corner.spice
.option gmin=1e-18 abstol=1e-19 pivtol=1e-30 reltol=1e-4
vsupply vdd 0 {supply}

* PSEUDO-RESISTOR HALF
* One diode-connected pfet with gate, drain and well at the middle node m (held at 0.9 V)
* and its source terminal t swept. The series pair is solved from this curve afterwards.
vm m 0 0.9
vt t 0 0.9
xr m m t m sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
vm1 m1 0 0.9
vt1 t1 0 0.9
xr1 m1 m1 t1 m1 sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0

* START-UP CANDIDATES, DRAIN ON A COPY OF THE INPUT AT 0.9 V
vn1 dn1 0 0.9
vs1 sn1 0 0.9
xn1 dn1 0 sn1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
vn2 dn2 0 0.9
vs2 sn2 0 0.9
xn2 dn2 0 sn2 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
vp1 dp1 0 0.9
vs3 sp1 0 0.9
xp1 dp1 vdd sp1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
vp2 dp2 0 0.9
xp2 dp2 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
vn3 dn3 0 0.9
xn3 dn3 0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0

.control
op
* current drawn off the input copy, positive when the device pulls the input down
let nsw015 = -i(vn1)
let nsw1 = -i(vn2)
let psw015 = -i(vp1)
let psrc = -i(vp2)
let npull = -i(vn3)
echo "res leak nsw_l015_a=$&nsw015 nsw_l1_a=$&nsw1 psw_l015_a=$&psw015 psrc_l1_a=$&psrc npull_l1_a=$&npull"

dc vt 0 1.8 0.002
let f05 = -i(vt)
let vt_rel = v(t) - 0.9
wrdata half_l05.txt vt_rel f05
dc vt1 0 1.8 0.002
let f1 = -i(vt1)
let vt1_rel = v(t1) - 0.9
wrdata half_l1.txt vt1_rel f1
echo "res half written"
quit
.endc
.end
