finger mismatch deck that runs but prints no current
vgate gate 0 dc 0.55
vdrain drain 0 dc 1m
xfinger drain gate 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
.control
op
.endc
.end
