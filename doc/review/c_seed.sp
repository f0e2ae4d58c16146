Input pair offset with the kit's mismatch, three ways of changing the seed inside one run
.include corner.spice

* INPUT PAIR, EACH SIDE ON ITS OWN 12 UA SINK
.subckt side d g s
x1 d g s 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
x2 d g s 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
x3 d g s 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
x4 d g s 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
x5 d g s 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
x6 d g s 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
x7 d g s 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
x8 d g s 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.ends
vg g 0 0.9
vd d 0 1.4
xa d g sa side
xb d g sb side
ia sa 0 12u
ib sb 0 12u

.control
* SEED AND RESET
foreach seed 1 2 3 1
  setseed $seed
  reset
  op
  let offset_mv = (v(sa) - v(sb)) * 1e3
  echo "res reset seed=$seed offset_mv=$&offset_mv"
end
* SEED AND MC_SOURCE
foreach seed 1 2 3 1 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  setseed $seed
  mc_source
  op
  let offset_mv = (v(sa) - v(sb)) * 1e3
  echo "res mc_source seed=$seed offset_mv=$&offset_mv"
end
quit
.endc
.end
