* step8db_nocorr: switched pi, 8.0 dB
.subckt step8db_nocorr rfin rfout c cb vdd vss

* BYPASS SWITCH
XSb rfin gb rfout bb sky130_fd_pr__nfet_01v8 w=200.0 l=0.15 nf=20 ad=28.0 as=30.8 pd=205.6 ps=226.16
XRgb cb gb vss sky130_fd_pr__res_xhigh_po_0p35 l=2.75
XRbb bb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.75
XRwb wb vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.75

* PAD SWITCH AND SERIES ARRAY
XSa rfin ga na ba sky130_fd_pr__nfet_01v8 w=200.0 l=0.15 nf=20 ad=28.0 as=30.8 pd=205.6 ps=226.16
XRga c ga vss sky130_fd_pr__res_xhigh_po_0p35 l=2.75
XRba ba vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.75
XRwa wa vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.75
XRs_1_1 na rfout vss sky130_fd_pr__res_high_po_5p73 l=5.6
XRs_2_1 na rfout vss sky130_fd_pr__res_high_po_5p73 l=5.6
XRs_3_1 na rfout vss sky130_fd_pr__res_high_po_5p73 l=5.6
XRs_4_1 na rfout vss sky130_fd_pr__res_high_po_5p73 l=5.6
XRs_5_1 na rfout vss sky130_fd_pr__res_high_po_5p73 l=5.6
XRs_6_1 na rfout vss sky130_fd_pr__res_high_po_5p73 l=5.6
XRs_7_1 na rfout vss sky130_fd_pr__res_high_po_5p73 l=5.6

* SHUNT ARM 1
XRp1_1_1 rfin p1 vss sky130_fd_pr__res_high_po_5p73 l=5.6
XRp1_2_1 rfin p1 vss sky130_fd_pr__res_high_po_5p73 l=5.6
XRp1_3_1 rfin p1 vss sky130_fd_pr__res_high_po_5p73 l=5.6
XRp1_4_1 rfin p1 vss sky130_fd_pr__res_high_po_5p73 l=5.6
XSsh1 p1 gs1 vss bs1 sky130_fd_pr__nfet_01v8 w=280.0 l=0.15 nf=28 ad=39.2 as=42.0 pd=287.84 ps=308.4
XRgs1 c gs1 vss sky130_fd_pr__res_xhigh_po_0p35 l=2.75
XRbs1 bs1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.75
XRws1 ws1 vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.75

* SHUNT ARM 2
XRp2_1_1 rfout p2 vss sky130_fd_pr__res_high_po_5p73 l=5.6
XRp2_2_1 rfout p2 vss sky130_fd_pr__res_high_po_5p73 l=5.6
XRp2_3_1 rfout p2 vss sky130_fd_pr__res_high_po_5p73 l=5.6
XRp2_4_1 rfout p2 vss sky130_fd_pr__res_high_po_5p73 l=5.6
XSsh2 p2 gs2 vss bs2 sky130_fd_pr__nfet_01v8 w=280.0 l=0.15 nf=28 ad=39.2 as=42.0 pd=287.84 ps=308.4
XRgs2 c gs2 vss sky130_fd_pr__res_xhigh_po_0p35 l=2.75
XRbs2 bs2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.75
XRws2 ws2 vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.75
.ends step8db_nocorr
