* a deck whose second control file is missing
.include control.sp
.include absent.sp
.end
