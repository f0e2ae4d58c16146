** Written by hand for the headroom bench's tests, after tests/cases/headroom_fake.json
.subckt chargeamp inp inn outp outn vcm rst ibias vdd vss
*.PININFO inp:I inn:I outp:O outn:O vcm:I rst:I ibias:B vdd:B vss:B
xcore inp inn outp outn outp outn vcm rst ibias vdd vss chargeamp_core
.ends

.subckt chargeamp_core inp inn outp outn fbp fbn vcm rst ibias vdd vss
*.PININFO inp:I inn:I outp:O outn:O fbp:B fbn:B vcm:I rst:I ibias:B vdd:B vss:B
XM1_1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0
XM1_2 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0
XM2_1 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0
XM2_2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0
XM3_1 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0
XM4_1 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0
XMT_1 tail vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0
XMT_2 tail vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0
XMV_1 vdd vcm vcmb vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0
XMVB_1 vcmb vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0
XMFP1_1 rfp rfp inn rfp sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0
XMFP2_1 rfp rfp fbp rfp sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0
XMFN1_1 rfn rfn inp rfn sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0
XMFN2_1 rfn rfn fbn rfn sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0
XMRP_1 inn rst fbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0
XMRN_1 inp rst fbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0
XCFP inn fbp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
XCFN inp fbn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xbias ibias vbn vbp vdd vss chargeamp_bias
.ends

.subckt chargeamp_bias ibias vbn vbp vdd vss
*.PININFO ibias:B vbn:O vbp:O vdd:B vss:B
XMB1_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0
XMB1_2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0
XMB2_1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0
XMB2_2 vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0
XMB3_1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0
XMB3_2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0
XMB4_1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0
XMB4_2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0
XMB5_1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0
XMB5_2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0
.ends
