* control of the noise benches: the densities of one on-state switch and one source half by .noise
.control
set wr_singlescale
set wr_vecnames
set numdgt=12

noise v(drain) iswitch lin 1 $&frf $&frf
let density = onoise_spectrum^2
set switch_density = "$&density"
noise v(half) ihalf lin 1 $&frf $&frf
let density = onoise_spectrum^2
set source_density = "$&density"
echo "nt $&nt" > noise_densities.txt
echo "switch_density $switch_density" >> noise_densities.txt
echo "source_density $source_density" >> noise_densities.txt
.endc
