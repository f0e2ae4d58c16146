Off switches from vcm to the input: leakage at 0.9 V and channel conductance at 1 mV, gates at a rail or at vcm
.include corner.spice
.option gmin=1e-24 abstol=1e-25 pivtol=1e-35 reltol=1e-4
vsupply vdd 0 {supply}
vcm cm 0 0.9

* GATE AT VDD
vp1 dp1 0 0.9
xp1 dp1 vdd cm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0

* GATE AT VCM
vp2 dp2 0 0.9
xp2 dp2 cm cm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0

* NFET SWITCH, GATE AT VSS AND AT VCM
vn1 dn1 0 0.9
xn1 dn1 0 cm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
vn2 dn2 0 0.9
xn2 dn2 cm cm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0

* SAME FOUR SWITCHES WITH THE INPUT 1 MV ABOVE VCM
vp1b dp1b 0 0.901
xp1b dp1b vdd cm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
vp2b dp2b 0 0.901
xp2b dp2b cm cm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
vn1b dn1b 0 0.901
xn1b dn1b 0 cm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
vn2b dn2b 0 0.901
xn2b dn2b cm cm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0

.control
op
let p_gate_vdd = -i(vp1)
let p_gate_vcm = -i(vp2)
let n_gate_vss = -i(vn1)
let n_gate_vcm = -i(vn2)
echo "res gidl p_gate_vdd_a=$&p_gate_vdd p_gate_vcm_a=$&p_gate_vcm n_gate_vss_a=$&n_gate_vss n_gate_vcm_a=$&n_gate_vcm"
let g_p_vdd = (i(vp1) - i(vp1b)) / 1e-3
let g_p_vcm = (i(vp2) - i(vp2b)) / 1e-3
let g_n_vss = (i(vn1) - i(vn1b)) / 1e-3
let g_n_vcm = (i(vn2) - i(vn2b)) / 1e-3
echo "res conductance p_gate_vdd_s=$&g_p_vdd p_gate_vcm_s=$&g_p_vcm n_gate_vss_s=$&g_n_vss n_gate_vcm_s=$&g_n_vcm"
quit
.endc
.end
