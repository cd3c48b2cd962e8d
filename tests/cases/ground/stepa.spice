* stepa, a stand-in for Magic's extraction: a pi cell whose shunt switches have two fingers each
.subckt stepa rfin rfout c cb vdd vss
X0 rfin__t0 gb rfout__t0 bb sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X1 rfin p1__a1 vss__n1 sky130_fd_pr__res_high_po_5p73 l=5
X2 p1__a1 gs1 vss__t0 bs1 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X3 vss__t1 gs1 p1 bs1 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X4 rfout p2 vss__n2 sky130_fd_pr__res_high_po_5p73 l=5
X5 p2 gs2 vss__t2 bs2 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X6 p2__a1 gs2 vss__t3 bs2 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X7 c gs1 vss__t0 sky130_fd_pr__res_xhigh_po_0p35 l=6.395
X8 bs1 vss__t1 vss__t1 sky130_fd_pr__res_xhigh_po_0p35 l=2.74
X9 bs2 vss__n2 vss__n2 sky130_fd_pr__res_xhigh_po_0p35 l=2.74
X10 c gs2 vss__t3 sky130_fd_pr__res_xhigh_po_0p35 l=6.395
R0 rfin__t0 rfin 0.1
R1 rfout__t0 rfout 0.1
R2 p1__a1 p1 0.5
R3 p2__a1 p2 0.5
R4 vss__t0 vss__b 1
R5 vss__t1 vss__c 2
R6 vss__b vss__n1 2
R7 vss__c vss__n1 1
R8 vss__b vss__c 1
R9 vss__t0 vss__t1 5
R10 vss__n1 vss 0.01
R11 vss__t2 vss__n2 1
R12 vss__t3 vss__n2 3
R13 vss__n2
+ vss 0.64
C0 p1 vss 1e-15
C1 p2__a1 vss__n2 2e-15
.ends stepa
