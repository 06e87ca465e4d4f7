* clinc second simulation, ${cell} at ${corner}: ${what}
${models}
${options}
.temp ${temp}
.include "${netlist}"

xdut ${ports} ${cell}
${supplies}
${sources}
cload ${output} 0 ${load}

.control
${control}
quit
.endc
.end
