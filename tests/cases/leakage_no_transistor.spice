* A cell of a resistor and a capacitor only.
.subckt passive a b
R1 a b sky130_fd_pr__res_high_po_0p35 l=3.5
C1 a b 1p
.ends passive
