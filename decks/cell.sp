* clinc ${cell} at ${corner}, ${vdd} V, ${temp} C
${models}
${options}
.temp ${temp}
.param vdd=${vdd}
.include "${netlist}"

* cell under test
xdut ${ports} ${cell}
${supplies}

* supply charge meter: the simulator integrates the supply current with the circuit's own method
${meter}
cqsupply qsupply 0 1
rqsupply qsupply 0 1e12
.ic v(qsupply)=0

* one pwl source per input
${sources}

* load on each output
${loads}

* corner witness
${witness}

.save ${saves}
.end
