* {{TITLE}}
.lib cornerMOSlv.lib {{LIB}}
.include {{NETLIST}}
.temp {{TEMP}}

X1 {{PINS}} {{CELL}}
VVDD VDD 0 {{VDD}}
{{SOURCES}}

.control
set num_threads=1
op
{{MEASURES}}
.endc
.end
