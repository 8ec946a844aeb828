* leakage of one column's periphery and of the replica, asleep: HOLD high, VDDP off, bitlines precharged

vdd vdd 0 {vdd}
vvddp vddp 0 0

* header, its own supply
vheader vh 0 {vdd}
xh 0 vh 0 vddc vh vddp 0 header

* precharge and write driver, precharge on
vprech vp 0 {vdd}
xp bl blb 0 0 0 vp vddp 0 prech_write

* sense amplifier with both bitlines at VDD, output latch holding a 1
vsense vs 0 {vdd}
vsense_vddl vsl 0 {vdd}
xs vs vs 0 vs vs 0 q vs vddp vsl 0 sense_amp
.ic v(xs.ql)={vdd} v(xs.qlb)=0

* replica column
vreplica vr 0 {vdd}
xr 0 0 0 0 vr 0 sae vr vddp 0 replica

.control
tran 10p 3n
meas tran i_header avg i(vheader) from=2n to=3n
meas tran i_prech avg i(vprech) from=2n to=3n
meas tran i_sense avg i(vsense) from=2n to=3n
meas tran i_sense_vddl avg i(vsense_vddl) from=2n to=3n
meas tran i_replica avg i(vreplica) from=2n to=3n
let header_na = -i_header*1e9
let prech_na = -i_prech*1e9
let sense_na = -i_sense*1e9
let sense_vddl_na = -i_sense_vddl*1e9
let replica_na = -i_replica*1e9
echo "header_na = $&header_na"
echo "prech_write_na = $&prech_na"
echo "sense_amp_na = $&sense_na"
echo "sense_amp_vddl_na = $&sense_vddl_na"
echo "replica_na = $&replica_na"
.endc
.end
