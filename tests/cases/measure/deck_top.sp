composer case: title line
.include $ROOT/cells/ota.spice
.include sg13g2_stdcell.spice
.include inner.inc
vsrc a 0 1
.end
