.subckt current_mirror g d5 d7 s b
C0 d7 d7 1.5f
.ends current_mirror
