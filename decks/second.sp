* clinc second simulation, ${cell} at ${corner}: ${what}
${models}
${options}
.temp ${temp}
.include "${netlist}"

xdut ${ports} ${cell}
${supplies}
* supply charge meter: the simulator integrates the supply current with the circuit's own method
${meter}
cqsupply qsupply 0 1
rqsupply qsupply 0 1e12
.ic v(qsupply)=0
${sources}
cload ${output} 0 ${load}

.control
${control}
quit
.endc
.end
