finger mismatch deck whose nominal probe draws mismatch, which the runner must refuse
.param gate_step=1m length_step=1n width_step=10n
.csparam gate_step={gate_step}
.csparam length_step={length_step}
.csparam width_step={width_step}

.subckt single drain gate
vsense drain d dc 0
xfinger d gate 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
.ends

.subckt copy drain gate
xinstance drain gate single
xfingers drain gate single
xsingle drain gate single
.ends

vgate gate 0 dc 0.55
vdrain drain 0 dc 1m
xcopy1 drain gate copy

vgate_stepped gate_stepped 0 dc 0.551
vprobe_nominal drain d_nominal dc 0
xnominal d_nominal gate 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
vprobe_gate drain d_gate dc 0
xgate d_gate gate_stepped 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1 mm_ok=0
vprobe_length drain d_length dc 0
xlength d_length gate 0 0 sg13_lv_nmos w=5u l=0.131u ng=1 m=1 mm_ok=0
vprobe_width drain d_width dc 0
xwidth d_width gate 0 0 sg13_lv_nmos w=5.01u l=0.13u ng=1 m=1 mm_ok=0

.control
op
print all
print gate_step length_step width_step
.endc
.end
