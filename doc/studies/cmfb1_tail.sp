CMFB1 sense device below vref1: replica VSG, sense VGS and the tail left
.include corner.spice
vsupply vdd 0 {supply}

* VREF1 REPLICA, 4 FINGERS AT 2 UA
iref4 vref1_4 0 2u
xr4_1 vref1_4 vref1_4 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xr4_2 vref1_4 vref1_4 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xr4_3 vref1_4 vref1_4 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xr4_4 vref1_4 vref1_4 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* SENSE DEVICE, ONE FINGER AT 1 UA
* The drain is held at a buffered copy of vref1, so that the sense current does not load the replica.
edrain4 sd_4 0 vref1_4 0 1
isense4 tail_4 0 1u
xsense4 sd_4 vref1_4 tail_4 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* VREF1 REPLICA, 16 FINGERS AT 2 UA
iref16 vref1_16 0 2u
xr16_1 vref1_16 vref1_16 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xr16_2 vref1_16 vref1_16 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xr16_3 vref1_16 vref1_16 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xr16_4 vref1_16 vref1_16 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xr16_5 vref1_16 vref1_16 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xr16_6 vref1_16 vref1_16 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xr16_7 vref1_16 vref1_16 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xr16_8 vref1_16 vref1_16 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xr16_9 vref1_16 vref1_16 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xr16_10 vref1_16 vref1_16 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xr16_11 vref1_16 vref1_16 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xr16_12 vref1_16 vref1_16 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xr16_13 vref1_16 vref1_16 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xr16_14 vref1_16 vref1_16 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xr16_15 vref1_16 vref1_16 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xr16_16 vref1_16 vref1_16 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* SENSE DEVICE, ONE FINGER AT 1 UA
edrain16 sd_16 0 vref1_16 0 1
isense16 tail_16 0 1u
xsense16 sd_16 vref1_16 tail_16 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.control
save all @m.xr4_1.msky130_fd_pr__pfet_01v8[gm] @m.xr4_1.msky130_fd_pr__pfet_01v8[id] @m.xsense4.msky130_fd_pr__nfet_01v8[gm] @m.xsense4.msky130_fd_pr__nfet_01v8[id]
+ @m.xr16_1.msky130_fd_pr__pfet_01v8[gm] @m.xr16_1.msky130_fd_pr__pfet_01v8[id] @m.xsense16.msky130_fd_pr__nfet_01v8[gm] @m.xsense16.msky130_fd_pr__nfet_01v8[id]
op

* REPLICA OF 4 FINGERS
let replica_vsg_v = v(vdd) - v(vref1_4)
let vref1_v = v(vref1_4)
let replica_gmid = @m.xr4_1.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xr4_1.msky130_fd_pr__pfet_01v8[id])
let sense_vgs_v = v(vref1_4) - v(tail_4)
let sense_gmid = @m.xsense4.msky130_fd_pr__nfet_01v8[gm] / @m.xsense4.msky130_fd_pr__nfet_01v8[id]
let tail_v = v(tail_4)
let margin_v = tail_v - 0.15
echo "cmfb1 replica_fingers=4 replica_vsg_v=$&replica_vsg_v vref1_v=$&vref1_v replica_gmid=$&replica_gmid sense_vgs_v=$&sense_vgs_v sense_gmid=$&sense_gmid tail_v=$&tail_v margin_v=$&margin_v"

* REPLICA OF 16 FINGERS
let replica_vsg_v = v(vdd) - v(vref1_16)
let vref1_v = v(vref1_16)
let replica_gmid = @m.xr16_1.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xr16_1.msky130_fd_pr__pfet_01v8[id])
let sense_vgs_v = v(vref1_16) - v(tail_16)
let sense_gmid = @m.xsense16.msky130_fd_pr__nfet_01v8[gm] / @m.xsense16.msky130_fd_pr__nfet_01v8[id]
let tail_v = v(tail_16)
let margin_v = tail_v - 0.15
echo "cmfb1 replica_fingers=16 replica_vsg_v=$&replica_vsg_v vref1_v=$&vref1_v replica_gmid=$&replica_gmid sense_vgs_v=$&sense_vgs_v sense_gmid=$&sense_gmid tail_v=$&tail_v margin_v=$&margin_v"
quit
.endc
.end
