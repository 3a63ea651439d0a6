* The cells of bench noise
* ref_buffer, extracted by Magic
.subckt ref_buffer a b
.ends
* bg_core
.subckt bg_core a b
.ends
