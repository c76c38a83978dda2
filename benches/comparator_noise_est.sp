* comparator: input-referred noise, an ESTIMATE from .noise
* A StrongARM's noise is set while its input pairs integrate onto DA, DB, a
* transient. This deck only estimates it: the input stage of cells/comparator
* .spice (tail on, the four lvt input devices, sizes copied from the cell: keep
* them in step) is biased with DA, DB held at dv (about mid-way through the
* integration, seen in comparator_decision at tt), and .noise gives the density
* of the differential output current referred to INP, which equals the density
* referred to the differential SIG input. Integrated over the noise bandwidth
* of an integration window tint (1/(2 tint)) it gives an rms figure:
*   noise_density_nv (nV/rtHz at 100 MHz), noise_rms_uv (uV rms for tint =
*   0.2 ns, the tt waveform's CLK edge to the latch taking over) and
*   noise_rms_2tint_uv (0.4 ns, about ss_cold's). The latch adds a little more
*   after the integration gain. Not a substitute for a transient-noise run.
.param vcm=0.6 dv=1.2

vdd vdd 0 {vdd}
vinp inp 0 dc {vcm} ac 1
vinn inn 0 dc {vcm}
vrefp refp 0 dc {vcm}
vrefn refn 0 dc {vcm}
vda dsrc 0 {dv}
vsa dsrc da 0
vsb dsrc db 0
* copy of the cell's input stage
xtail t vdd 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xm1 da inp t 0 sky130_fd_pr__nfet_01v8_lvt w=22 l=1 nf=2 ad=3.19 as=6.38 pd=22.6 ps=45.2
xm1r da refn t 0 sky130_fd_pr__nfet_01v8_lvt w=22 l=1 nf=2 ad=3.19 as=6.38 pd=22.6 ps=45.2
xm2 db inn t 0 sky130_fd_pr__nfet_01v8_lvt w=22 l=1 nf=2 ad=3.19 as=6.38 pd=22.6 ps=45.2
xm2r db refp t 0 sky130_fd_pr__nfet_01v8_lvt w=22 l=1 nf=2 ad=3.19 as=6.38 pd=22.6 ps=45.2
* differential drain current as a voltage, 1 V per A (noiseless)
hdiff out 0 poly(2) vsa vsb 0 1 -1

.control
set num_threads=1
noise v(out) vinp dec 20 1e6 1e10
setplot noise1
* dec 20 from 1 MHz: point 40 is 100 MHz, past the flicker corner
let dens = inoise_spectrum[40]
let f100 = frequency[40]
echo noise_at_hz = $&f100
let noise_density_nv = dens*1e9
echo noise_density_nv = $&noise_density_nv
let rms1 = dens*sqrt(1/(2*0.2e-9))*1e6
let rms2 = dens*sqrt(1/(2*0.4e-9))*1e6
echo noise_rms_uv = $&rms1
echo noise_rms_2tint_uv = $&rms2
.endc
.end
