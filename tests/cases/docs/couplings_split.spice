.subckt current_mirror g d5 d7 s b
C0 d7 d5 0.5f
C1 g d7 4.41983f
C2 d5 d7 0.2465f
.ends current_mirror
