* A small C-only extraction
.subckt block a b c vssa
X0 a b c vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a b 1.5f
C1 b a 0.5f
C2 a vssa 0.002p $ **FLOATING
C3 a c 250a
C4 b vssa 1e-15
.ends
