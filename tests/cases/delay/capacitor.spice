* Written for the itwin pin capacitance tests. Pin A is 10 fF to ground. Pin B is 10 fF to
* ground with 100 kohm to VPWR, which makes its rising charge smaller than its falling charge.
.subckt casecell_cap A B VGND VPWR
ca a vgnd 10f
cb b vgnd 10f
rb b vpwr 100k
.ends
