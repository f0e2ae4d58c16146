* chargeamp_feedback, extracted by Magic
.subckt chargeamp_feedback fb in rg rr VSUBS
X0 in fb sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75
Cw0 fb in 1.5e-15
Cw1 fb rg 7e-16
Cw2 fb rr 9e-16
Cw3 fb VSUBS 2.3e-15
Cw4 in rg 4e-16
Cw5 in rr 6e-16
Cw6 in VSUBS 1.1e-15
Cw7 rg rr 2e-16
Cw8 rr VSUBS 3e-16
.ends chargeamp_feedback
