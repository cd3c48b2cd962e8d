* Stand-in for an extracted att5: two pockets, each well split into pieces, worked by hand in tests/test_wells.py
.subckt att5 rfin rfout c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b vdd vss
X1 rfin ga mid ba sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X2 mid gb rfout bb__p1 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X3 c0 ga vss sky130_fd_pr__res_xhigh_po_0p35 l=6.395
X4 c0b gb vss sky130_fd_pr__res_xhigh_po_0p35 l=6.395
X5 ba vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
X6 bb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
X7 vdd wella vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
X8 vdd wellb vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
X9 mid rfout vss sky130_fd_pr__res_high_po_5p73 l=4.93
R1 ba ba__p1 12.5
R2 wella wella__n1 300
R3 wella wella__n2 300
R4 wella__n1 wella__n2 1000
R5 vss vss__p1 1.5
R6 bb bb__p1 20
R7 wellb wellb__n1 200
R8 wellb wellb__n2 200
C1 ba__p1 wella__n1 6e-15
C2 ba wella__n2 6e-15
C3 vss wella__n1 9e-15
C4 vss__p1 wella__n2 9e-15
C5 rfin wella__n1 1e-15
C6 bb wellb__n1 3e-15
C7 wellb__n2 bb__p1 1e-15
C8 wellb__n1 vss 5e-15
C9 bb c0 2e-16
C10 mid vss 4e-15
C11 ga wellb__n2 5e-16
.ends att5
