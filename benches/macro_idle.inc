* misabref at trim code 16 in normal mode, 25 pF at VOUT; the deck supplies avdd and dvdd and
* includes a view of the controller
.include ../ip/bg_core.spice
.include ../ip/bg_erramp.spice
.include ../ip/bg_startup.spice
.include ../ip/bg_trim.spice
.include ../ip/test_mux.spice
.include ../ip/ref_buffer.spice
.include ../ip/misabref.spice
.include macro_pins.inc
