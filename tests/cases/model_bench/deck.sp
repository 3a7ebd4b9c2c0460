Sagrin tiny: a deck in the sign-off's form
.include ../cells/sagrin.sp
.param vdd=1.2 cpad=100f
.include tone.inc
XDUT RFIN RFOUT IREF VDD 0 sagrin
.control
print x
.endc
.end
