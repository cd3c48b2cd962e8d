* att5, a stand-in for Magic's flat extraction of stepa and stepb in one block
.subckt att5 rfin rfout c0 c1 c0b c1b vdd vss
X0 rfin__t0 xstepa_gb j1__t0 xstepa_bb sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X1 rfin xstepa_p1__a1 vss__a4 sky130_fd_pr__res_high_po_5p73 l=5
X2 xstepa_p1__a1 xstepa_gs1 vss__a0 xstepa_bs1 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X3 vss__a1 xstepa_gs1 xstepa_p1 xstepa_bs1 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X4 j1 xstepa_p2 vss__a5 sky130_fd_pr__res_high_po_5p73 l=5
X5 xstepa_p2 xstepa_gs2 vss__a2 xstepa_bs2 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X6 xstepa_p2__a1 xstepa_gs2 vss__a3 xstepa_bs2 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X7 c0 xstepa_gs1 vss__a0 sky130_fd_pr__res_xhigh_po_0p35 l=6.395
X8 xstepa_bs1 vss__a1 vss__a1 sky130_fd_pr__res_xhigh_po_0p35 l=2.74
X9 j1 xstepb_ga1 xstepb_na__t0 xstepb_ba1 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X10 xstepb_nb__t0 xstepb_ga2 rfout xstepb_ba2 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X11 xstepb_na xstepb_nb vss__s0 sky130_fd_pr__res_high_po_5p73 l=5
X12 xstepb_na__t1 xstepb_nb__t1 vss__s0 sky130_fd_pr__res_high_po_5p73 l=5
X13 xstepb_na__t2 a_10_20# vss__s0 sky130_fd_pr__res_high_po_5p73 l=5
X14 a_10_20# vss__b0 vss__s0 sky130_fd_pr__res_high_po_5p73 l=5
X15 xstepb_na a_10_40# vss__s0 sky130_fd_pr__res_high_po_5p73 l=5
X16 vss__b1 a_10_40# vss__s0 sky130_fd_pr__res_high_po_5p73 l=5
X17 xstepb_nb__t2 a_30_20# vss__s0 sky130_fd_pr__res_high_po_5p73 l=5
X18 a_30_20# vss__b2 vss__s0 sky130_fd_pr__res_high_po_5p73 l=5
X19 xstepb_nb a_30_40# vss__s0 sky130_fd_pr__res_high_po_5p73 l=5
X20 a_30_40# vss__b3 vss__s0 sky130_fd_pr__res_high_po_5p73 l=5
R0 rfin__t0 rfin 0.1
R1 j1__t0 j1 0.1
R2 xstepa_p1__a1 xstepa_p1 0.5
R3 xstepa_p2__a1 xstepa_p2 0.5
R4 vss__a0 vss__ab 1
R5 vss__a1 vss__ac 2
R6 vss__ab vss__an1 2
R7 vss__ac vss__an1 1
R8 vss__ab vss__ac 1
R9 vss__a0 vss__a1 5
R10 vss__an1 vss__pa 0.01
R11 vss__a2 vss__an2 1
R12 vss__a3 vss__an2 3
R13 vss__an2 vss__pb 0.64
R14 vss__pa vss 0.3
R15 vss__pb vss 0.5
R16 vss__pa vss__pb 0.4
R17 vss__a4 vss__an1 0
R18 vss__a5 vss__an2 0
R19 xstepb_na__t0 xstepb_na 0.1
R20 xstepb_na__t1 xstepb_na 0.1
R21 xstepb_na__t2 xstepb_na 0.1
R22 xstepb_nb__t0 xstepb_nb 0.1
R23 xstepb_nb__t1 xstepb_nb 0.1
R24 xstepb_nb__t2 xstepb_nb 0.1
R25 vss__b0 vss__bm 0.5
R26 vss__b1 vss__bm 0.5
R27 vss__bm vss__pc 0.95
R28 vss__b2 vss__pc 1
R29 vss__b3 vss__pc 1
R30 vss__pc vss 0.2
R31 vss__s0 vss 100
C0 xstepa_p1 vss 1e-15
C1 xstepb_na vss__s0 3e-15
.ends att5
