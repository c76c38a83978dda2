.subckt vcm_replenish VCM SMP ISOB VREF VSS
* RETURN CAPACITOR
* The REF resets and the bus resets take about 100 fC from VCM every conversion.
* This capacitor, about 88 fF, is charged to VREF while the converter holds and
* emptied into VCM in track, so it returns 88 fF times VREF - VCM, a little over
* half of the draw. The rest leaves VCM about 7 mV under VREF/2. A smaller
* return leaves the SIG common mode further above the REF one at ss_cold; a
* larger one lifts the REF side above the SIG side at the P1 compares and flips
* a P1 decision of the kick bench at ss_cold. MIM, so the charge follows the
* REF top plates over the cap corner.
xcr store VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* SWITCHES
* ISOB and SMP never overlap, so VREF never sees VCM. 2 um settles the store
* within a phase at ss_cold, where a pfet from VREF has little gate drive.
xmchg store ISOB VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdump store SMP VCM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

cwire_store store VSS 2f
.ends vcm_replenish
