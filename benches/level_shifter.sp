* Level shifter delay and duty cycle

.param period=976.6n
.param start=100n

* Drive an avdd clock through 1k
Vclock clock_source 0 pulse(0 {vdd} {start} 2n 2n {period/2-2n} {period})
Rclock clock_source in 1k

* Supply both rails from sources
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vddl}
Vhalf_avdd half_avdd 0 {vdd/2}
Vhalf_dvdd half_dvdd 0 {vddl/2}

* Shift one channel into a flip-flop input
Xshifter in out avdd dvdd 0 dhow_level_shifter
Cload out 0 10f

.control
set num_threads=1
save v(in) v(out) v(half_avdd) v(half_dvdd) i(Vavdd) i(Vdvdd)
tran 0.1n 6u

let period = 976.6n
let start = 100n
let half_in = v(half_avdd)[0]
let half_out = v(half_dvdd)[0]

* Measure delays and duty over cycles 2 to 5
meas tran in_rise when v(in)=$&half_in rise=2
meas tran in_fall when v(in)=$&half_in fall=2
meas tran in_next when v(in)=$&half_in rise=6
meas tran out_rise when v(out)=$&half_out rise=2
meas tran out_fall when v(out)=$&half_out fall=2
meas tran out_next when v(out)=$&half_out rise=6
meas tran in_high_time when v(in)=$&half_in rise=5
meas tran in_low_time when v(in)=$&half_in fall=5
meas tran out_high_time when v(out)=$&half_out rise=5
meas tran out_low_time when v(out)=$&half_out fall=5

* Average the duty over four cycles
let in_duty = ((in_fall - in_rise) + (in_low_time - in_high_time))/(2*(in_next - in_rise)/4)
let out_duty = ((out_fall - out_rise) + (out_low_time - out_high_time))/(2*(out_next - out_rise)/4)

* Take mean currents over whole cycles
let t_from = start + period
let t_to = start + 5*period
meas tran iavdd avg i(Vavdd) from=$&t_from to=$&t_to
meas tran idvdd avg i(Vdvdd) from=$&t_from to=$&t_to

let delay_rise_ns = (out_rise - in_rise)*1e9
let delay_fall_ns = (out_fall - in_fall)*1e9
let duty_error_pct = abs(out_duty - in_duty)*100
let delay_ns = delay_rise_ns
if delay_fall_ns gt delay_rise_ns
  let delay_ns = delay_fall_ns
end
let iavdd_ua = -iavdd*1e6
let idvdd_ua = -idvdd*1e6
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
echo "duty_error_pct = $&duty_error_pct"
echo "iavdd_ua = $&iavdd_ua"
echo "idvdd_ua = $&idvdd_ua"
.endc

.end
