* stepb, a stand-in for Magic's extraction: a switched path whose shunt arrays are two strings of two segments
.subckt stepb rfin rfout c cb vdd vss
X0 rfin ga1 na__t0 ba1 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X1 nb__t0 ga2 rfout ba2 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X2 na nb vss__s0 sky130_fd_pr__res_high_po_5p73 l=5
X3 na__t1 nb__t1 vss__s0 sky130_fd_pr__res_high_po_5p73 l=5
X4 na__t2 rp1_1 vss__s0 sky130_fd_pr__res_high_po_5p73 l=5
X5 rp1_1 vss__f0 vss__s0 sky130_fd_pr__res_high_po_5p73 l=5
X6 na rp1_2 vss__s0 sky130_fd_pr__res_high_po_5p73 l=5
X7 vss__f1 rp1_2 vss__s0 sky130_fd_pr__res_high_po_5p73 l=5
X8 nb__t2 rp2_1 vss__s0 sky130_fd_pr__res_high_po_5p73 l=5
X9 rp2_1 vss__f2 vss__s0 sky130_fd_pr__res_high_po_5p73 l=5
X10 nb rp2_2 vss__s0 sky130_fd_pr__res_high_po_5p73 l=5
X11 rp2_2 vss__f3 vss__s0 sky130_fd_pr__res_high_po_5p73 l=5
X12 ba1 vss__f0 vss__f0 sky130_fd_pr__res_xhigh_po_0p35 l=2.74
R0 na__t0 na 0.1
R1 na__t1 na 0.1
R2 na__t2 na 0.1
R3 nb__t0 nb 0.1
R4 nb__t1 nb 0.1
R5 nb__t2 nb 0.1
R6 vss__f0 vss__m 0.5
R7 vss__f1 vss__m 0.5
R8 vss__m vss 0.95
R9 vss__f2 vss 1
R10 vss__f3 vss 1
R11 vss__s0 vss 100
C0 na vss__s0 3e-15
.ends stepb
