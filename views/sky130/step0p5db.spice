* step0p5db: switched pi, 0.5 dB
.subckt step0p5db rfin rfout c cb vdd vss

* BYPASS SWITCH
XSb rfin gb rfout bb sky130_fd_pr__nfet_01v8 w=400.0 l=0.15 nf=40 ad=56.0 as=58.8 pd=411.2 ps=431.76
XRgb cb gb vss sky130_fd_pr__res_xhigh_po_0p35 l=6.395
XRbb bb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRwb wb vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74

* PAD SWITCH, THE SERIES ARM
XSa rfin ga rfout ba sky130_fd_pr__nfet_01v8 w=190.0 l=0.15 nf=19 ad=28.0 as=28.0 pd=205.6 ps=205.6
XRga c ga vss sky130_fd_pr__res_xhigh_po_0p35 l=6.395
XRba ba vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRwa wa vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74

* SHUNT ARM 1
XRp1_1_1 rfin p1 vss sky130_fd_pr__res_high_po_5p73 l=18.52
XSsh1 p1 gs1 vss bs1 sky130_fd_pr__nfet_01v8 w=30.0 l=0.15 nf=3 ad=5.6 as=5.6 pd=41.12 ps=41.12
XRgs1 c gs1 vss sky130_fd_pr__res_xhigh_po_0p35 l=6.395
XRbs1 bs1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRws1 ws1 vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74

* SHUNT ARM 2
XRp2_1_1 rfout p2 vss sky130_fd_pr__res_high_po_5p73 l=18.52
XSsh2 p2 gs2 vss bs2 sky130_fd_pr__nfet_01v8 w=30.0 l=0.15 nf=3 ad=5.6 as=5.6 pd=41.12 ps=41.12
XRgs2 c gs2 vss sky130_fd_pr__res_xhigh_po_0p35 l=6.395
XRbs2 bs2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRws2 ws2 vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
.ends step0p5db
