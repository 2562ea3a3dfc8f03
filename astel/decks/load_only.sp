* ASTEL benchmark: models and one cell netlist loaded, nothing simulated
.include "{{models}}"
.include "{{netlist}}"
.control
set num_threads=1
quit
.endc
.end
