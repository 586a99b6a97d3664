Double injection on a loop with a known gain

* Drive a from a transconductor with an RC output
Gdrive a 0 feedback 0 10m
Rdrive a 0 100k
Cdrive a 0 1p

* Inject between a and b as the ota bench does
Vsense a sense 0
Einject b sense inject_v 0 1
Ginject 0 b inject_i 0 1
Vinject_v inject_v 0 dc 0 ac 1
Vinject_i inject_i 0 dc 0 ac 0

* Load b with a divider
Cload b 0 0.5p
Rtop b feedback 90k
Rbottom feedback 0 10k
Cfeedback feedback 0 2p

.control
set num_threads=1

* Inject the voltage
ac dec 10 1k 1g
let tv = -v(a)/v(b)
set voltage_plot = $curplot

* Inject the current
alter @vinject_v[acmag]=0
alter @vinject_i[acmag]=1
ac dec 10 1k 1g
let returned = i(vsense)
let ti = -returned/(returned + 1)
let tv = {$voltage_plot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)

* Print the loop and each injection alone at the decades
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
let tv_db = db(tv)
let ti_db = db(ti)
foreach k 0 10 20 30 40 50 60
  let f = real(frequency[$k])
  let g = loop_db[$k]
  let p = loop_phase[$k]
  let gv = tv_db[$k]
  let gi = ti_db[$k]
  echo "point $&f $&g $&p $&gv $&gi"
end
.endc

.end
