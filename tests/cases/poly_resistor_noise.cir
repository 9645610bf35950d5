thermal noise of the kit poly resistors
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
ihigh 0 high dc 1u ac 1
xhigh high 0 0 sky130_fd_pr__res_high_po w=1 l=20
igeneric 0 generic dc 1u ac 1
xgeneric generic 0 sky130_fd_pr__res_generic_po w=5 l=1
.control
set num_threads=1
set filetype=ascii
op
write resistor_op.raw v(high) v(generic)
noise v(high) ihigh dec 1 1e3 1e5
setplot noise1
write high_po_noise.raw frequency onoise_spectrum
noise v(generic) igeneric dec 1 1e3 1e5
setplot noise3
write generic_po_noise.raw frequency onoise_spectrum
.endc
.end
