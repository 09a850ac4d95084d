# Register design mapped onto a written library

# read the design, with design, top, written, kit and folder set by the caller
yosys read_verilog $design
yosys synth -top $top
yosys tee -q -o $folder/registers.json stat -json

# map the registers onto the written library and the logic onto the kit's cells
yosys dfflibmap -liberty $written

# Leave out the kit's lpflow cells, which serve the isolation and keep-alive supplies of a
# power-managed design and not plain logic.
yosys abc -liberty $kit -dont_use *lpflow*
yosys opt_clean
yosys stat -liberty $written -liberty $kit
yosys tee -q -o $folder/cells.json stat -json

# write the netlist under a name of its own, so that a testbench can hold it beside the source
yosys rename $top ${top}_mapped
yosys write_verilog -noattr $folder/mapped.v
yosys write_json $folder/mapped.json
