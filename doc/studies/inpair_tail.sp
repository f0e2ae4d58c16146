Input pair at 12 uA a side: tail voltage, VGS and the tail sink's VDSAT
.include corner.spice
.include inpair.spice

* INPUT PAIR, BOTH GATES AT VCM
vcm g 0 0.9
vdp dp 0 1.4
vdn dn 0 1.4
vsupply vdd 0 1.8
itail tail 0 24u
xpair g g dp dn tail 0 vdd inpair

* TAIL SINK, 6 FINGERS AT 24 UA
* The gate is servoed so that the drain sits at 0.30 V with 24 uA, which keeps the sink in saturation.
isink vdd sd 24u
esink sg 0 sd hold 1000
vhold hold 0 0.3
xs1 sd sg 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xs2 sd sg 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xs3 sd sg 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xs4 sd sg 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xs5 sd sg 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xs6 sd sg 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* ONE PAIR FINGER ALONE
vfg fg 0 0.6
vfd fd 0 1.0
vfb fb 0 0
xf fd fg 0 fb sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.control
save all @m.xpair.xm1_1.msky130_fd_pr__nfet_01v8[gm] @m.xpair.xm1_1.msky130_fd_pr__nfet_01v8[id]
+ @m.xs1.msky130_fd_pr__nfet_01v8[gm] @m.xs1.msky130_fd_pr__nfet_01v8[id] @m.xs1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xf.msky130_fd_pr__nfet_01v8[gm] @m.xf.msky130_fd_pr__nfet_01v8[id]

* PAIR OVER VCM
foreach gate 0.80 0.90 1.00
  alter vcm dc = $gate
  op
  let tail_v = v(tail)
  let vgs_v = $gate - v(tail)
  let side_ua = -i(vdp) * 1e6
  let pair_gmid = @m.xpair.xm1_1.msky130_fd_pr__nfet_01v8[gm] / @m.xpair.xm1_1.msky130_fd_pr__nfet_01v8[id]
  let sink_vdsat = @m.xs1.msky130_fd_pr__nfet_01v8[vdsat]
  let sink_gmid = @m.xs1.msky130_fd_pr__nfet_01v8[gm] / @m.xs1.msky130_fd_pr__nfet_01v8[id]
  let sink_vgs = v(sg)
  let margin_v = tail_v - sink_vdsat - 0.05
  echo "pair vcm=$gate side_ua=$&side_ua vgs_v=$&vgs_v tail_v=$&tail_v pair_gmid=$&pair_gmid margin_v=$&margin_v"
  if $gate = 0.90
    set vsb_090 = "$&tail_v"
  end
end
let sink_2_over_gmid = 2 / sink_gmid
echo "sink id_ua=24 vds_v=0.30 vgs_v=$&sink_vgs vdsat_v=$&sink_vdsat gmid=$&sink_gmid two_over_gmid_v=$&sink_2_over_gmid"

* ONE FINGER AT GM/ID 17
* VDS and VSB are those of the pair at vcm = 0.90 V. The second sweep ties the body to the source.
let finger_vds = 1.4 - $vsb_090
alter vfd dc = $&finger_vds
foreach body -$vsb_090 0
  alter vfb dc = $body
  dc vfg 0.4 1.0 0.001
  let finger_gmid = @m.xf.msky130_fd_pr__nfet_01v8[gm] / @m.xf.msky130_fd_pr__nfet_01v8[id]
  let finger_ua = @m.xf.msky130_fd_pr__nfet_01v8[id] * 1e6
  meas dc vgs17 find v(fg) when finger_gmid=17
  meas dc id17 find finger_ua when finger_gmid=17
  let finger_vsb = 0 - v(fb)[0]
  let finger_vds = v(fd)[0]
  echo "finger vsb_v=$&finger_vsb vds_v=$&finger_vds vgs_at_gmid17_v=$&vgs17 id_at_gmid17_ua=$&id17"
end
quit
.endc
.end
