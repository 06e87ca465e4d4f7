* clinc passive corner deck, sky130 at ${corner}
${models}
${options}
.temp ${temp}

* resistors
va a 0 1
xra a 0 0 sky130_fd_pr__res_high_po w=${width} l=${length_a}
vb b 0 1
xrb b 0 0 sky130_fd_pr__res_high_po w=${width} l=${length_b}

* capacitor
vc c 0 dc 0 ac 1
xc c 0 sky130_fd_pr__cap_mim_m3_1 w=${mim_side} l=${mim_side}

* low-pass of r_a into the capacitor
vin in 0 dc 0 ac 1
xrf in out 0 sky130_fd_pr__res_high_po w=${width} l=${length_a}
xcf out 0 sky130_fd_pr__cap_mim_m3_1 w=${mim_side} l=${mim_side}

.control
set numdgt=12
op
let r_a = -1/i(va)
let r_b = -1/i(vb)
print r_a r_b

* the capacitance from the imaginary part of its impedance, which the series resistance of the model leaves alone
ac lin 1 ${frequency} ${frequency}
let c_mim = -1/(2*pi*${frequency}*imag(v(c)/(-i(vc))))
print c_mim

* the -3 dB point is where the gain falls to 1/sqrt(2), interpolated between the two points around it
* as meas does, because meas rounds its result to seven digits
ac dec ${points} ${start} ${stop}
let half = 0.7071067811865476
let k = mean(vm(out) ge half)*length(frequency)
let f_below = real(frequency[k-1])
let f_above = real(frequency[k])
let g_below = vm(out)[k-1]
let g_above = vm(out)[k]
let f3db = f_below + (f_above-f_below)*(g_below-half)/(g_below-g_above)
print f3db
quit
.endc
.end
