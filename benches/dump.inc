* waves.dat and cells.dat for the checking scripts, after the bench's own analysis
.control
set wr_singlescale
set wr_vecnames
let clk = v(CLK)
let sleepb = v(SLEEPB)
let q0 = v(Q0)
let q1 = v(Q1)
let q2 = v(Q2)
let q3 = v(Q3)
let q4 = v(Q4)
let q5 = v(Q5)
let q6 = v(Q6)
let q7 = v(Q7)
let q8 = v(Q8)
let q9 = v(Q9)
let q10 = v(Q10)
let q11 = v(Q11)
let q12 = v(Q12)
let q13 = v(Q13)
let q14 = v(Q14)
let q15 = v(Q15)
let wl0 = v(xdut.wl0)
let wl1 = v(xdut.wl1)
let wl2 = v(xdut.wl2)
let wl3 = v(xdut.wl3)
let wl4 = v(xdut.wl4)
let wl5 = v(xdut.wl5)
let wl6 = v(xdut.wl6)
let wl7 = v(xdut.wl7)
let wl8 = v(xdut.wl8)
let wl9 = v(xdut.wl9)
let wl10 = v(xdut.wl10)
let wl11 = v(xdut.wl11)
let wl12 = v(xdut.wl12)
let wl13 = v(xdut.wl13)
let wl14 = v(xdut.wl14)
let wl15 = v(xdut.wl15)
wrdata waves.dat clk sleepb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
.endc
.include $ROOT/benches/cells_dump.inc
