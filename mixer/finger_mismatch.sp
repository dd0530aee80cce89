drain current of one switch drawn three ways, at v_gs = 0.55 v and v_ds = 1 mv
* the runner puts the mismatch models and the seed under this line
.param vgs=0.55 vds=1m gate_step=1m length_step=1n width_step=10n
.csparam gate_step={gate_step}
.csparam length_step={length_step}
.csparam width_step={width_step}

* the three forms, each behind its own ammeter
.subckt instance drain gate
vsense drain d dc 0
xswitch d gate 0 0 sg13_lv_nmos w=30u l=0.13u ng=6 m=1
.ends

.subckt fingers drain gate
vsense drain d dc 0
xfinger1 d gate 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xfinger2 d gate 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xfinger3 d gate 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xfinger4 d gate 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xfinger5 d gate 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xfinger6 d gate 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
.ends

.subckt single drain gate
vsense drain d dc 0
xfinger d gate 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
.ends

.subckt copy drain gate
xinstance drain gate instance
xfingers drain gate fingers
xsingle drain gate single
.ends

vgate gate 0 dc {vgs}
vdrain drain 0 dc {vds}

* every copy draws its own mismatch, so each is one sample of each form
xcopy1 drain gate copy
xcopy2 drain gate copy
xcopy3 drain gate copy
xcopy4 drain gate copy
xcopy5 drain gate copy
xcopy6 drain gate copy
xcopy7 drain gate copy
xcopy8 drain gate copy
xcopy9 drain gate copy
xcopy10 drain gate copy
xcopy11 drain gate copy
xcopy12 drain gate copy
xcopy13 drain gate copy
xcopy14 drain gate copy
xcopy15 drain gate copy
xcopy16 drain gate copy
xcopy17 drain gate copy
xcopy18 drain gate copy
xcopy19 drain gate copy
xcopy20 drain gate copy

* one finger without mismatch, stepped in gate voltage, length and width
vgate_stepped gate_stepped 0 dc {vgs + gate_step}
vprobe_nominal drain d_nominal dc 0
xnominal d_nominal gate 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1 mm_ok=0
vprobe_gate drain d_gate dc 0
xgate d_gate gate_stepped 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1 mm_ok=0
vprobe_length drain d_length dc 0
xlength d_length gate 0 0 sg13_lv_nmos w=5u l={0.13u + length_step} ng=1 m=1 mm_ok=0
vprobe_width drain d_width dc 0
xwidth d_width gate 0 0 sg13_lv_nmos w={5u + width_step} l=0.13u ng=1 m=1 mm_ok=0

.control
op
print all
print gate_step length_step width_step
.endc
.end
