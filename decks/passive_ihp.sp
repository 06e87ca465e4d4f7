* clinc passive corner deck, ihp-sg13g2 at ${corner}
${models}
${options}
.temp ${temp}

* resistors
va a 0 1
xra a 0 0 rppd w=${width}u l=${length_a}u b=0
vb b 0 1
xrb b 0 0 rppd w=${width}u l=${length_b}u b=0

* capacitor
vc c 0 dc 0 ac 1
xc c 0 cap_cmim w=${mim_side}u l=${mim_side}u

* low-pass of r_a into the capacitor
vin in 0 dc 0 ac 1
xrf in out 0 rppd w=${width}u l=${length_a}u b=0
xcf out 0 cap_cmim w=${mim_side}u l=${mim_side}u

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
