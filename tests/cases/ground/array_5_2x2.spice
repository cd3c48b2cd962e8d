* array_5_2x2, a stand-in for Magic's extraction of the array primitive of two strings of two 5 um segments
.subckt array_5_2x2 a b vss
X0 a__t0 m1 vss sky130_fd_pr__res_high_po_5p73 l=5
X1 m1 b__t0 vss sky130_fd_pr__res_high_po_5p73 l=5
X2 a__t1 m2 vss sky130_fd_pr__res_high_po_5p73 l=5
X3 b__t1 m2 vss sky130_fd_pr__res_high_po_5p73 l=5
R0 a__t0 a 0.2
R1 a__t1 a 0.2
R2 b__t0 b 0.6
R3 b__t1 b 0.6
.ends array_5_2x2
