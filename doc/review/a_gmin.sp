Series pseudo-resistor with a floating middle node, op at 1 mV across, gmin stepped down
.include corner.spice
.option abstol=1e-22 pivtol=1e-35
va a 0 0.901
vb b 0 0.9
xr1 m m a m sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
xr2 m m b m sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
.control
foreach g 1e-15 1e-18 1e-20 1e-21
  option gmin=$g
  op
  let r_ohm = 1e-3 / (-i(vb))
  echo "res gmin=$g v_mid=$&v(m) r_ohm=$&r_ohm"
end
quit
.endc
.end
