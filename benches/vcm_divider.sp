* vcm divider: level and settling
.include ../cells/vcm_divider.spice
vref vref_src 0 {vref}
rref vref_src vref 10
vdd vdd 0 {vdd}
xdut vref vcm vcmc vdd 0 vcm_divider
.tran 10n 20u
.control
set num_threads=1
run
meas tran vcm_v find v(vcm) at=19u
meas tran iref avg i(vref) from=15u to=19u
let pwr_uw = -iref*1e6*1.2
print pwr_uw
.endc
.end
