* vatap: power-clock tap, Metal3 centre track to a Metal4 strap through a Via3 array
* Written by otadi.schematic from the circuit description in otadi/cells.
.subckt vatap VA VDD VSS
.ends
