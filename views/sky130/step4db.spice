* step4db: switched bridged T, 4.0 dB
.subckt step4db rfin rfout c cb vdd vss

* BYPASS SWITCH
XSb rfin gb rfout bb sky130_fd_pr__nfet_01v8 w=400.0 l=0.15 nf=40 ad=56.0 as=58.8 pd=411.2 ps=431.76
XRgb cb gb vss sky130_fd_pr__res_xhigh_po_0p35 l=6.395
XRbb bb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRwb wb vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74

* PAD SWITCH AND BRIDGE
XSa rfin ga na ba sky130_fd_pr__nfet_01v8 w=400.0 l=0.15 nf=40 ad=56.0 as=58.8 pd=411.2 ps=431.76
XRga c ga vss sky130_fd_pr__res_xhigh_po_0p35 l=6.395
XRba ba vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRwa wa vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRb_1_1 na rfout vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRb_2_1 na rfout vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRb_3_1 na rfout vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRb_4_1 na rfout vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRb_5_1 na rfout vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRb_6_1 na rfout vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRb_7_1 na rfout vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRb_8_1 na rfout vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRb_9_1 na rfout vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRb_10_1 na rfout vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRb_11_1 na rfout vss sky130_fd_pr__res_high_po_5p73 l=4.93

* ARMS
XRa1_1_1 na m vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRa1_2_1 na m vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRa1_3_1 na m vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRa1_4_1 na m vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRa1_5_1 na m vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRa1_6_1 na m vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRa2_1_1 m rfout vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRa2_2_1 m rfout vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRa2_3_1 m rfout vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRa2_4_1 m rfout vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRa2_5_1 m rfout vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRa2_6_1 m rfout vss sky130_fd_pr__res_high_po_5p73 l=4.93

* SHUNT ARM
XRsh_1_1 m p1 vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRsh_2_1 m p1 vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRsh_3_1 m p1 vss sky130_fd_pr__res_high_po_5p73 l=4.93
XRsh_4_1 m p1 vss sky130_fd_pr__res_high_po_5p73 l=4.93
XSsh1 p1 gs1 vss bs1 sky130_fd_pr__nfet_01v8 w=390.0 l=0.15 nf=39 ad=56.0 as=56.0 pd=411.2 ps=411.2
XRgs1 c gs1 vss sky130_fd_pr__res_xhigh_po_0p35 l=6.395
XRbs1 bs1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRws1 ws1 vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XCx1 m gc1 m bc1 sky130_fd_pr__nfet_01v8 w=60.0 l=1.0 nf=12 ad=8.4 as=9.8 pd=63.36 ps=73.92
XCy1 p1 gc1 p1 bc1 sky130_fd_pr__nfet_01v8 w=60.0 l=1.0 nf=12 ad=8.4 as=9.8 pd=63.36 ps=73.92
XRgc1 vdd gc1 vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRbc1 bc1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
XRwc1 wc1 vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74
.ends step4db
