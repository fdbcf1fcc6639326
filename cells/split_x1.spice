* split_x1: splitter, a static dual-rail source sized for quiet edges
* Written by otadi.schematic from the circuit description in otadi/cells.
.subckt split_x1 A Y Y_N VDD VSS
XMN1 Y_N A VSS VSS sg13_lv_nmos w=0.15u l=0.25u ng=1 m=1
XMP1 Y_N A VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1
XMN2 AN A VSS VSS sg13_lv_nmos w=0.15u l=0.25u ng=1 m=1
XMP2 AN A VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1
XMN3 Y AN VSS VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 m=1
XMP3 Y AN VDD VDD sg13_lv_pmos w=0.15u l=0.2u ng=1 m=1
.ends
