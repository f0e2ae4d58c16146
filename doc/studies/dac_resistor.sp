Poly resistors for the vcm DAC: value over temperature at one resistor corner
.include corner.spice

* HIGH_PO, ABOUT 100 KOHM
* 9 uA is the DAC current at mid-scale for a 100 kohm load.
ihigh 0 rh 9u
xhigh rh 0 0 sky130_fd_pr__res_high_po_0p35 l=100

* XHIGH_PO, ABOUT 100 KOHM
* ngspice drops tc1 and tc2 on this model's body, whose r is an expression, so it reads flat over temperature.
ixhigh 0 rx 9u
xxhigh rx 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.5

.control
dc temp -40 85 1
let high_kohm = v(rh) / 9u / 1e3
let xhigh_kohm = v(rx) / 9u / 1e3
foreach celsius -40 27 85
  meas dc high_at find high_kohm at=$celsius
  meas dc xhigh_at find xhigh_kohm at=$celsius
  echo "resistor temp=$celsius high_po_kohm=$&high_at xhigh_po_kohm=$&xhigh_at"
end
quit
.endc
.end
