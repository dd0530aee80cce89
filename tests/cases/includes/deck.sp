* a deck with two control files by a relative path and a header in full
.include /nowhere/header.spice
.include control.sp
.include densities.sp
r1 a 0 1k
.end
