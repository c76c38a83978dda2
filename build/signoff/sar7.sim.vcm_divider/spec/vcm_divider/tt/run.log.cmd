cd /work/main/build/signoff/sar7.sim.vcm_divider/spec/vcm_divider/tt && stdbuf -oL ngspice -b /work/main/build/signoff/sar7.sim.vcm_divider/spec/vcm_divider/tt/run.sp
