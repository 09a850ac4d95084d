* itwin pin capacitance test deck
.include {netlist}
.temp {temperature}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* inputs, each the sum of two ramps in series, edited with alter
{sources}

* cell under test
xcell {nodes} {cell}
.end
