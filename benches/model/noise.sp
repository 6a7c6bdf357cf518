model noise densities with the quad held at each lo extreme, rf side referred to the source and if side at the output
.include model_header.spice
.include model_cells.spice
.include ../common/analog.inc
.param rf_ac=1 lo_amp=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include ../common/search.inc

.include ../common/held_noise.inc
.endc
