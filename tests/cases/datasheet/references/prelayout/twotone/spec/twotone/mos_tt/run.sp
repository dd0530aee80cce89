* run at tt, 1.08 V, 27 C
.temp 27
.param vdd=1.08
.param level=-30 flo=1.40042g frf=1.57542g alo=0.15 cload=300f
.control
set levels = ( -30 -25 )
.endc
.end
