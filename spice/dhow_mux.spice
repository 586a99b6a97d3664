* stub
.subckt dhow_mux a b
R1 a b 1k
.ends dhow_mux
