* garbled, extracted by Magic
.subckt garbled A B
C0 A B 1f
C1 A B one femtofarad
.ends garbled
