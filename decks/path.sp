* itwin register-to-register path deck
.lib {models} {process}
.include {netlist}
.option scale=1e-6 noinit
.temp {temperature}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* launch clock, capture clock and launch data, edited by each probe with alter, and the fixed pins
{sources}

* launch flop driving the capture flop's data pin directly
xlaunch {launch} {cell}
xcapture {capture} {cell}

* capture flop's loads, the ones of the constraint tables
{loads}
.end
