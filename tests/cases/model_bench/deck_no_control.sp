Sagrin tiny: no control section
.include ../cells/sagrin.sp
XDUT RFIN RFOUT IREF VDD 0 sagrin
.end
