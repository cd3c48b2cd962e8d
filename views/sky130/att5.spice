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

* att5: 5 cells from rfin to rfout
.subckt att5 rfin rfout c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b vdd vss
Xstep8db rfin j1 c4 c4b vdd vss step8db
Xstep0p5db j1 j2 c0 c0b vdd vss step0p5db
Xstep4db j2 j3 c3 c3b vdd vss step4db
Xstep2db j3 j4 c2 c2b vdd vss step2db
Xstep1db j4 rfout c1 c1b vdd vss step1db
.ends att5
