* itwin flip-flop deck
.lib {models} {process}
.include {netlist}
.option scale=1e-6 noinit
.temp {temperature}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* inputs, each the sum of two ramps in series, edited by each probe with alter
{sources}

* cell under test and the load of each output
xcell {nodes} {cell}
{loads}
.end
