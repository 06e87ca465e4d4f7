* clinc corner witness at ${corner}, ${vdd} V, ${temp} C
${models}
${options}
.temp ${temp}
.param vdd=${vdd}

* corner witness
${witness}

.save i(vwit_short) i(vwit_long) i(vwit_mim)
.end
