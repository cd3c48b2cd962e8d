* switch_2, a stand-in for Magic's extraction of the two-finger switch primitive
.subckt switch_2 d g s b w vss
X0 d__t0 g s__t0 b sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X1 s__t1 g d b sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
R0 d__t0 d 0.2
R1 s__t0 s 0.8
R2 s__t1 s 0.8
R3 s__t0 s__t1 2
C0 s d 1e-15
.ends switch_2
