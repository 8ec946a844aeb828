* one bitcell's leakage in both data states, bitlines and wordline at their sleep levels

vdd0 vdd0 0 {vdd}
vdd1 vdd1 0 {vdd}
xc0 vdd0 vdd0 0 vdd0 vdd0 0 bitcell
xc1 vdd1 vdd1 0 vdd1 vdd1 0 bitcell
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0
.save i(vdd0) i(vdd1)

.control
tran 10p 2n uic
meas tran iq0 avg i(vdd0) from=1n to=2n
meas tran iq1 avg i(vdd1) from=1n to=2n
let leak0 = -iq0*1e9
let leak1 = -iq1*1e9
echo "leak_q0_na = $&leak0"
echo "leak_q1_na = $&leak1"
.endc
.end
