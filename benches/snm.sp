* bitcell read static noise margin
.include $ROOT/build/cells/bitcell.spice

* supplies
vdd VDD 0 {vdd}

* cell in read condition: wordline, both bitlines and VDDC at VDD
xc VDD VDD VDD VDD VDD 0 bitcell

* Both curves come from this one instance, so they share its mismatch draw. Each side is
* forced in turn through a resistor that is switched between 1 mOhm and 1 TOhm by alter.
vforce_q force_q 0 0
vforce_qb force_qb 0 0
rforce_q force_q xc.q 1T
rforce_qb force_qb xc.qb 1T

.save v(xc.q) v(xc.qb) v(VDD)

.control
set num_threads=1
op
let top = v(VDD)
let step = top/200
set sweep_top = $&top
set sweep_step = $&step

* q forced, qb read
alter rforce_q 1m
dc vforce_q 0 $sweep_top $sweep_step
let vtc_qb = v(xc.qb)
alter rforce_q 1T

* qb forced, q read
alter rforce_qb 1m
dc vforce_qb 0 $sweep_top $sweep_step
let vtc_q = v(xc.q)
let vtc_qb = dc1.vtc_qb

set wr_singlescale
set wr_vecnames
wrdata snm.dat vtc_qb vtc_q
.endc
.end
