* {{TITLE}}
.lib cornerMOSlv.lib {{LIB}}
.include {{NETLIST}}
.temp {{TEMP}}
.option method=gear reltol={{RELTOL}} trtol={{TRTOL}}

X1 {{PINS}} {{CELL}}
VVDD VDD 0 {{VDD}}
{{SOURCES}}
{{LOADS}}

.control
set num_threads=1
tran {{STEP}} {{TSTOP}} 0 {{TMAX}}
{{MEASURES}}
.endc
.end
