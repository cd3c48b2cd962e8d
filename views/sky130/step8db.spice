* step8db: switched path with a fixed pi pad, 8.0 dB
.subckt step8db rfin rfout c cb vdd vss

* BYPASS SWITCH
XSb rfin gb rfout bb sky130_fd_pr__nfet_01v8 w=120.0 l=0.15 nf=12 ad=16.8 as=19.6 pd=123.36 ps=143.92
XRgb cb gb vss sky130_fd_pr__res_xhigh_po_0p35 l=6.395
XRbb bb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRwb wb vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74

* PAD SWITCHES
XSa1 rfin ga1 na ba1 sky130_fd_pr__nfet_01v8 w=120.0 l=0.15 nf=12 ad=16.8 as=19.6 pd=123.36 ps=143.92
XRga1 c ga1 vss sky130_fd_pr__res_xhigh_po_0p35 l=6.395
XRba1 ba1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRwa1 wa1 vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XSa2 nb ga2 rfout ba2 sky130_fd_pr__nfet_01v8 w=120.0 l=0.15 nf=12 ad=16.8 as=19.6 pd=123.36 ps=143.92
XRga2 c ga2 vss sky130_fd_pr__res_xhigh_po_0p35 l=6.395
XRba2 ba2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRwa2 wa2 vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74

* FIXED PI PAD
XRs_1_1 na nb vss sky130_fd_pr__res_high_po_5p73 l=5.12
XRs_2_1 na nb vss sky130_fd_pr__res_high_po_5p73 l=5.12
XRs_3_1 na nb vss sky130_fd_pr__res_high_po_5p73 l=5.12
XRs_4_1 na nb vss sky130_fd_pr__res_high_po_5p73 l=5.12
XRs_5_1 na nb vss sky130_fd_pr__res_high_po_5p73 l=5.12
XRs_6_1 na nb vss sky130_fd_pr__res_high_po_5p73 l=5.12
XRs_7_1 na nb vss sky130_fd_pr__res_high_po_5p73 l=5.12
XRs_8_1 na nb vss sky130_fd_pr__res_high_po_5p73 l=5.12
XRs_9_1 na nb vss sky130_fd_pr__res_high_po_5p73 l=5.12
XRs_10_1 na nb vss sky130_fd_pr__res_high_po_5p73 l=5.12
XRs_11_1 na nb vss sky130_fd_pr__res_high_po_5p73 l=5.12
XRp1_1_1 na vss vss sky130_fd_pr__res_high_po_5p73 l=5.12
XRp1_2_1 na vss vss sky130_fd_pr__res_high_po_5p73 l=5.12
XRp1_3_1 na vss vss sky130_fd_pr__res_high_po_5p73 l=5.12
XRp1_4_1 na vss vss sky130_fd_pr__res_high_po_5p73 l=5.12
XRp2_1_1 nb vss vss sky130_fd_pr__res_high_po_5p73 l=5.12
XRp2_2_1 nb vss vss sky130_fd_pr__res_high_po_5p73 l=5.12
XRp2_3_1 nb vss vss sky130_fd_pr__res_high_po_5p73 l=5.12
XRp2_4_1 nb vss vss sky130_fd_pr__res_high_po_5p73 l=5.12
.ends step8db
