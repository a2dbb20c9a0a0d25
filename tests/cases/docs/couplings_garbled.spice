.subckt current_mirror g d5 d7 s b
X0 d5 g s b sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=2
C0 d5 d7 0.746fF
C1 d7 g 4.41f
.ends current_mirror
