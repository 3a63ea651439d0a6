* cells of the kick run, as signoff writes them
.subckt bg_core avdd avss
.ends bg_core
.subckt ref_buffer avdd avss inp out
.ends ref_buffer
