* clinc timed path, ${kit} at ${corner}, ${vdd} V, ${temp} C
${models}
${options}
.temp ${temp}
.param vdd=${vdd}
${includes}

* supply
vvdd vdd 0 ${vdd}

* cells
${cells}

* wires from ${spef}
${wires}

* launch and load
vin ${input} 0 pwl(0 0 1 0)
cload ${output} 0 ${load}

.save v(${input}) v(${output})
.end
