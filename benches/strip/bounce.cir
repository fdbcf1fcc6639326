* {{TITLE}}
.lib cornerMOSlv.lib {{LIB}}
.include {{NETLIST}}
.temp {{TEMP}}
.param vdd={{VDD}}

.control
set num_threads=1
.endc

* The specification deck below is unchanged
{{DECK}}
