* stub
.subckt dhow_dac a b
R1 a b 1k
.ends dhow_dac
