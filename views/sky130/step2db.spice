* step2db: switched pi, 2.0 dB
.subckt step2db rfin rfout c cb vdd vss

* BYPASS SWITCH
XSb rfin gb rfout bb sky130_fd_pr__nfet_01v8 w=170.0 l=0.15 nf=17 ad=25.2 as=25.2 pd=185.04 ps=185.04
XRgb cb gb vss sky130_fd_pr__res_xhigh_po_0p35 l=6.395
XRbb bb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRwb wb vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74

* PAD SWITCH, THE SERIES ARM
XSa rfin ga rfout ba sky130_fd_pr__nfet_01v8 w=60.0 l=0.15 nf=6 ad=8.4 as=11.2 pd=61.68 ps=82.24
XRga c ga vss sky130_fd_pr__res_xhigh_po_0p35 l=6.395
XRba ba vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRwa wa vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74

* SHUNT ARM 1
XRp1_1_1 rfin p1 vss sky130_fd_pr__res_high_po_5p73 l=3.88
XSsh1 p1 gs1 vss bs1 sky130_fd_pr__nfet_01v8 w=90.0 l=0.15 nf=9 ad=14.0 as=14.0 pd=102.8 ps=102.8
XRgs1 c gs1 vss sky130_fd_pr__res_xhigh_po_0p35 l=6.395
XRbs1 bs1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRws1 ws1 vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74

* SHUNT ARM 2
XRp2_1_1 rfout p2 vss sky130_fd_pr__res_high_po_5p73 l=3.88
XSsh2 p2 gs2 vss bs2 sky130_fd_pr__nfet_01v8 w=90.0 l=0.15 nf=9 ad=14.0 as=14.0 pd=102.8 ps=102.8
XRgs2 c gs2 vss sky130_fd_pr__res_xhigh_po_0p35 l=6.395
XRbs2 bs2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRws2 ws2 vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
.ends step2db
