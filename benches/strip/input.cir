* {{TITLE}}
.lib cornerMOSlv.lib {{LIB}}
.include {{NETLIST}}
.temp {{TEMP}}

* VA low and A_N held at 0, as while a leading stage drives A
X1 A A_N Y Y_N VA VDD 0 {{CELL}}
VDD VDD 0 {{VDD}}
VVA VA 0 0
VAN A_N 0 0
VA A 0 PWL(0 0 1n 0 11n {{VDD}} 30n {{VDD}})

.control
set num_threads=1
tran 10p 30n
let ia = -i(va)
meas tran charge INTEG ia from=0 to=30n
echo "charge = $&charge"
.endc
.end
