* step1db: switched pi, 1.0 dB
.subckt step1db rfin rfout c cb vdd vss

* BYPASS SWITCH
XSb rfin gb rfout bb sky130_fd_pr__nfet_01v8 w=340.0 l=0.15 nf=34 ad=47.6 as=50.4 pd=349.52 ps=370.08
XRgb cb gb vss sky130_fd_pr__res_xhigh_po_0p35 l=6.395
XRbb bb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRwb wb vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74

* PAD SWITCH, THE SERIES ARM
XSa rfin ga rfout ba sky130_fd_pr__nfet_01v8 w=130.0 l=0.15 nf=13 ad=19.6 as=19.6 pd=143.92 ps=143.92
XRga c ga vss sky130_fd_pr__res_xhigh_po_0p35 l=6.395
XRba ba vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRwa wa vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74

* SHUNT ARM 1
XRp1_1_1 rfin p1 vss sky130_fd_pr__res_high_po_5p73 l=8.735
XSsh1 p1 gs1 vss bs1 sky130_fd_pr__nfet_01v8 w=50.0 l=0.15 nf=5 ad=8.4 as=8.4 pd=61.68 ps=61.68
XRgs1 c gs1 vss sky130_fd_pr__res_xhigh_po_0p35 l=6.395
XRbs1 bs1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRws1 ws1 vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74

* SHUNT ARM 2
XRp2_1_1 rfout p2 vss sky130_fd_pr__res_high_po_5p73 l=8.735
XSsh2 p2 gs2 vss bs2 sky130_fd_pr__nfet_01v8 w=50.0 l=0.15 nf=5 ad=8.4 as=8.4 pd=61.68 ps=61.68
XRgs2 c gs2 vss sky130_fd_pr__res_xhigh_po_0p35 l=6.395
XRbs2 bs2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRws2 ws2 vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
.ends step1db
