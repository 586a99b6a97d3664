# Comparator layout

set cell dhow_comparator
set out_dir build/layout
set ports {inp inn strobe q qb avdd vss}
set labels {latch_q latch_qb out_p out_n}
set sensitive {}
set shielded {out_p inp side_p}
set shield avdd
set pairs {{inp inn} {side_p side_n} {out_p out_n} {clear_b set_b} {latch_qb latch_q}
    {latch_qb_mid latch_q_mid} {q qb}}
source layout/device_row.tcl

# Mirror both rows about the centre, the inp half on the left
# Each half holds one side of every pair, so the wiring of the two halves
# extracts alike. The input pair and the PMOS cross pair are drawn as a cross
# quad: one device at the centre of each row, with inp and inn on the middle
# fingers, left and right in the upper row and right and left in the lower one.
set pmos_row [list mirror \
    {sg13_hv_pmos 1 0.45 {out_p side_p tail side_n out_n} {out_n inp inn out_p} avdd} \
    4.0 {sg13_hv_pmos 1 0.45 {strobe_b avdd tail} {strobe strobe_b} avdd} \
    4.0 {sg13_hv_pmos 1 0.45 {avdd latch_qb avdd clear_b} {latch_q clear_b out_p} avdd} \
    4.0 {sg13_hv_pmos 3 0.45 {q avdd} {latch_qb} avdd}]

# Flank the lower quad with the NMOS cross pair, then the resets, inverters and latch
set nmos_row [list mirror \
    {sg13_hv_pmos 1 0.45 {out_n side_n tail side_p out_p} {out_p inn inp out_n} avdd} \
    5.0 {sg13_hv_nmos 1 0.45 {out_p vss} {out_n} vss} \
    2.5 {sg13_hv_nmos 0.6 0.45 {side_p vss out_p} {strobe_b strobe_b} vss} \
    2.5 {sg13_hv_nmos 0.5 0.45 {strobe_b vss clear_b} {strobe out_p} vss} \
    2.5 {sg13_hv_nmos 1 0.45 {vss latch_qb_mid latch_qb} {latch_q clear_b} vss} \
    2.5 {sg13_hv_nmos 1.5 0.45 {q vss} {latch_qb} vss}]

puts "drawing the comparator"
draw_cell $pmos_row $nmos_row {out_p out_n inp inn side_p side_n tail strobe_b strobe
    clear_b set_b latch_qb latch_q latch_qb_mid latch_q_mid q qb avdd vss}

write_cell
quit -noprompt
