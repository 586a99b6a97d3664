# Level shifter layout

set cell dhow_level_shifter
set out_dir build/layout
set ports {in out avdd dvdd vss}
set labels {}
set sensitive {}
set pairs {}
set shielded {}
set shield ""
source layout/device_row.tcl

# Stack each stage's PMOS over its NMOS, the avdd sense stage at the left
# The thin-oxide stages keep 5 um from the thick-oxide marker of the others.
set pmos_row [list plain \
    {sg13_hv_pmos 1.5 0.45 {in_b avdd} {in} avdd} 4.0 \
    {sg13_hv_pmos 4 0.45 {shifted dvdd} {in_b} dvdd} 5.0 \
    {sg13_lv_pmos 1 0.13 {shifted_b dvdd} {shifted} dvdd} 4.0 \
    {sg13_lv_pmos 2 0.13 {dvdd out} {shifted_b} dvdd} 0]
set nmos_row [list plain \
    {sg13_hv_nmos 0.5 0.45 {in_b vss} {in} vss} 4.0 \
    {sg13_hv_nmos 1 0.45 {shifted vss} {in_b} vss} 5.0 \
    {sg13_lv_nmos 0.5 0.13 {shifted_b vss} {shifted} vss} 4.0 \
    {sg13_lv_nmos 1 0.13 {vss out} {shifted_b} vss} 0]

puts "drawing the level shifter"
draw_cell $pmos_row $nmos_row {in in_b shifted shifted_b out avdd dvdd vss}

write_cell
quit -noprompt
