* ASTEL sweep deck: {{title}}
* Models are loaded once; the .control block loops over the points
* (slew, load, temperature, input state): per point it alters the sources
* and loads in place, runs tran and meas, and at the end writes every
* measurement with wrdata. A measurement that fails leaves the sentinel
* 1e30 in its row, which the reader turns into an error.
.include "{{models}}"
.include "{{netlist}}"
.param vdd={{vdd}}
{{params}}
.options savecurrents=0 {{options}}
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
{{sources}}
X0 {{ports}} {{cell}}
.control
set num_threads=1
{{vectors}}
let npt = {{npt}}
{{results}}
let k = 0
while k < npt
{{alters}}
{{body}}
  let k = k + 1
end
let idx = vector(npt + 1)
setscale idx
set wr_singlescale
wrdata {{outfile}} {{result_names}}
.endc
.end
