# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench
and corner of the run that showed them.

## Bitcell leaked 1.36 nA

The first cell (pull-ups 0.15/0.30, pull-downs 0.30/0.13, pass gates 0.15/0.13) leaked 1.36 nA
in either data state with both bitlines high (one-cell leakage run, ff, 85 C, 1.32 V), which is
too much for 272 cells in a 500 nA macro. Narrow NMOS leak more per width in this process, and
the short pull-ups leaked too. The cell now has pull-ups 0.30/0.50, pull-downs 0.25/0.13 and pass
gates 0.20/0.13, and leaks 1.14 nA in both states.

## Read SNM of 78 mV at ff, 85 C

After the leakage fix the pull-down to pass-gate ratio was too low, and the read SNM at 0.90 V,
ff, 85 C came out at 78 mV mean minus three sigma in a block run. A wider pull-up and the
0.20 um pass gate brought it to 86.8 mV in the snm bench of the CI run (30 samples, ff, 85 C),
which meets the 60 mV limit but not yet the plan's 90 mV.

## Column supply did not step when the assist started

HG rose slowly, so the header stayed on and refilled the assist capacitor from VDD while it was
being shared. The idle stack and the HG driver were made stronger, and the share switch and HG
now both switch from the same idle node. Delaying the share behind HG was tried and was too slow.

## ASSIST receiver 180 ps late at ss, -40 C

The receiver inverters in the precharge and write cell were too small for the header load, so
both were enlarged.

## Read failed with SAE still high into the next cycle

The replica bitline's precharge was 0.5 um wide and did not recharge it in a short precharge
phase, so SAE stayed high. The precharge is now 1.0 um wide.

## Macro runs four times slower than planned

The first 6-cycle macro run at tt took 2,100 Newton iterations a cycle at about 24 ms each
(396 s), against the plan's 480 iterations and 11 ms. reltol=1e-4 with gear doubled the step
count, and the operating point with gmin stepping took about 85 s. The benches now run at
reltol=1e-3 with trapezoidal integration and a 250 ps step ceiling in the macro benches, which
gave about 820 iterations a cycle. The pattern run is still over its 15-minute budget.

## Wordline 386 ps at tt and 1.24 ns at ss in the first decoder

ENB went through a NOR3 and an inverter, then a NOR2 on VDD with a long-L PMOS in series
(decoder timing bench, WLENI to WL). The row select now passes ENB through a transmission gate
opened by the row match, and the 17 wordline drivers share one VDD rail cut by a single
HOLD-gated PMOS (20/0.3 um, with a MIM capacitor on the rail). WLENI to WL is now 172 ps at tt
and 311 ps at ss, -40 C, 1.08 V, still 11 ps over the plan's 300 ps.

## Wrong row reselected at ss

The dummy-wordline detector had a weak long-L pull-up, so the input latches stayed closed for
about 1 ns after the cycle and the next address arrived late (unselected wordline peak about
1.1 V in the decoder timing bench at ss). A skewed 0.3/1.2 um detector, a wider LOPEN gate and
stronger address buffers fixed it.

## Precharge turned off 200 ps after the wordline

The PCHB stage's top device was 8/0.3 um. At 16/0.3 um with stronger request gates, precharge
turns off about 35 ps after the wordline's 50% point at tt and ss. It still overlaps briefly.

## Input stage 468 ps at ss

The cross-coupled pull-ups of the input shifter were too weak for the falling edge. Doubling
the pull-downs and pull-ups gave 402 ps, still over the plan's 250 ps for shifter and latch.

## Wake too slow with a 2.4 pF VDDP decoupling capacitor

With 2.4 pF the periphery took 5.56 ns to recover at ss, -40 C, 0.90 V through the 12 um
header, and HOLD followed 5 ns later. The decoupling is now 1.5 pF and the HOLD delay uses an
18 fF MIM capacitor. VDDP recovers in 3.6 ns in the wake bench, but the access droop on VDDP
is 164 mV at ss against the plan's 100 mV. The two budgets conflict at 12 um of header.

## Operating point of the decoder bench failed at ss, -40 C

gmin and source stepping both failed on the decoder block bench. It now starts with uic and
initial conditions on the awake state. The macro benches, which preset the cells, found their
operating point at ss.

## Wake bench started awake

The controller left reset awake, so SLEEPB rose for one cycle before the first sleep edge
and the wake bench could not start from a discharged periphery. Reset now leaves the
controller asleep, and every sequence that starts awake opens with one idle cycle.

## Q moved during the first writes at ss and sf, 0.90 V

In the first full CI run the pattern bench counted 8 and 16 Q bits that changed before any
read (row q_hold, ss and sf at 0.90 V). The operating point had left the symmetric output
latches near VDD/2 (0.47 V at ss, 0.90 V), and they drifted to a rail during the first writes.
SAE stayed low throughout. Every macro bench now presets the output latches with initial
conditions, so a later change of Q is a real one.

## Sleep leakage 669 nA at ff, 85 C, 1.32 V

The sleep bench measured 596 nA from VDD and 72 nA from VDDL against the 500 nA limit (666 nA
in the next run, with the output latches preset). Block
runs at the same corner (`make cell-leak`) split it as follows.

| Part | Each | In the macro |
|---|---|---|
| bitcell | 1.14 nA | 292 nA |
| sense amplifier, VDD | 9.1 nA | 145 nA |
| sense amplifier, VDDL (Q shifter) | 2.3 nA | 36 nA |
| header with assist switches | 4.1 nA | 66 nA |
| precharge and write driver | 1.1 nA | 17 nA |
| replica column | 10.8 nA | 11 nA |
| sleep header, decoder rail, HOLD logic (decoder block runs) | | 71 nA |
| input shifters, VDDL (decoder block runs) | 1.25 nA | 32 nA |

The sum, 670 nA, matches the macro run. The largest share outside the cells is the sense
amplifier: asleep, SAE is low, so its isolation devices connect the precharged bitlines to the
latch nodes, and the latch pull-ups leak from there into the collapsed VDDP. Longer pull-ups in
the latch, an isolation gate that is high in sleep, and longer devices in the header's assist
switches are the next attempts. This row stays open with its figure.
## SAE fires late

The replica bitline's inverter trips only near 0.25 V at ss, 0.90 V, because the PMOS threshold
is high there, and the SAE buffer chain then takes about 0.9 ns. The real bitlines have split by
about 880 mV when SAE rises (access bench, ss, 1.08 V), against the plan's nominal 180 mV. Reads
are correct, but the late SAE costs access time (3.07 ns on the schematic against 3.2 ns
extracted) and bitline charge. Skewing the inverter did not help. This is still open.

## VDDC above 0.8 VDD at the wordline's 50% point

In an assisted write at ss, -40 C, 0.90 V the column supply is 0.79 V (0.88 VDD) when the
wordline reaches 50%, against the plan's 0.8 VDD (write bench). ASSIST leads the wordline by
only about 0.35 ns, and the chain from AST to the share switch takes about 0.4 ns there, so the
share completes just after the wordline rises. The write still lands in 187 ps. This is open.

## Sleep bench under-reported leakage by about 120 nA

Once the column header sat in its diode state in sleep, a high cell node preset at VDD held
VDDC up through the operating point, and the state relaxed during the leakage window. The bench
reported 447 nA where the settled macro leaks 570 nA, and the block split missed its supplies
by 24 nA. The presets now hold only the low node of each cell, and the sleep bench prints VDDP,
VDDC and both bitlines at the start of its window, so a drift is seen.

## Operating point fell back to a transient one without a word

With source stepping the sleep bench's operating point failed after a preset change, and
ngspice silently started a transient operating point instead. The wake and sleep checks now
fail any run whose log says so. Node sets in place of the cell presets were tried too, and
lost the cell data during gmin stepping.

## First read after the wake moved no Q bit

An earlier sleep sequence wrote row 0 with the value that Q was preset to, so the first read
changed no Q bit and the wake check could not time it. The write was taken out of the sleep
bench, whose read-back now follows the first wake.

## Write in the macro took 959 ps

In the whole macro at ss, 0.90 V, -40 C, WEN and ASTEN waited for WLEN, so the bitline and the
column supply only started down with the wordline, and the undriven bitline, held by nothing,
sank through the cell's low node. WEN and ASTEN now start on the first of WLEN and PRE, the
write stacks are 2 um with 2.5 um data devices, and cross-coupled keepers hold the undriven
bitline. The macro write bench gives 309 ps. On the way:

- A five-stage WEN path rose 0.65 ns after PREI. Three stages (PRE inverter, a NAND with WE and
  HOLDB combined in the low phase, driver) fixed it.
- WEN and ASTEN gates taken straight from WLENI delayed the wordline by about 100 ps through
  Miller coupling. A 4 um WLENI input was rejected for the same reason.
- 4 um data devices made VDDP droop 99 mV at ff when the latches reopen and every D line
  flips. They are 2.5 um.
- The keepers on VDD held the sleeping bitlines at 1.22 V and added 95 nA of sleep leakage.
  Their sources are on VDDP.
- ngspice stepped 60 to 250 ps across the cell's flip, so the crossing was interpolated and the
  assist seemed to slow the write. The write benches force time points every 40 ps (macro) or
  20 ps (column) through the writes.

## Bitline and VDDC not yet at their levels at WL 50%

The plan asks for the driven bitline below 10% of VDD and VDDC at most 0.8 VDD when the
wordline reaches 50%. The macro write bench gives 0.55 V and 0.865 V at ss, 0.90 V, -40 C. PREI
falls 0.37 ns after the PRE pin inside the input shifter and PCHB releases about 0.85 ns after
it, so neither leads the decoder by the 0.3 ns that a PRE-early column run shows is needed
(0.003 V and 0.695 V with PRE 0.3 ns early). Attempts, all at ss on the column or macro bench:

| Change | Write | Bitline and VDDC at WL 50% |
|---|---|---|
| five-stage WEN and ASTEN | 620 ps | 0.94 and 0.90 V |
| three-stage WEN and ASTEN | 306 ps | 0.54 and 0.864 V |
| faster header switches (MGP 2.0/0.13, share switch at 0.13) | 314 ps | 0.58 and 0.869 V |
| 1.5 um write stacks | 341 ps | 0.575 and 0.857 V |
| 4 um data devices (rejected for VDDP droop) | 271 ps | 0.43 and 0.857 V |
| 4 um WLENI devices (rejected, wordline 36 to 115 ps later) | | 0.40 and 0.76 V |

The write rows are met. The levels stay open in the pending list.

## Read path: stage budgets and the split at SAE

The review measured 0.56 ns from the replica trip to SAE and 0.85 ns from SAE to Q. A tapered
14 um SAE driver on VDDP brought the first to 0.295 ns. More width gained under 20 ps, because
the 16 sense amplifiers load SAE. SAE to Q went from 0.85 to 0.50 ns and was then given back to
0.62 ns, first so that the operating point converges at 0.90 V, -40 C, then for VDDL sleep
leakage (a faster shifter raised the macro to 540 nA). Read access is 2.47 ns at ss, 1.08 V,
85 C, inside the plan's 2.70 ns, but both stages are over their budgets and the split at SAE is
383 mV at 1.08 V where about 140 mV would do. With six replica stacks in the fast range the
0.29 ns chain still adds about 300 mV after the trip.

## Read path operating points and stale data

- The access operating point failed at ss, 1.08 V, -40 C once the SA isolation was off under
  HOLD, because each SA latch floated as a cross-coupled pair. Two small PMOS hold the latch at
  VDDP while HOLD is high.
- At 0.90 V, -40 C gmin and source stepping failed on floating midpoints in the stacked Q
  pull-down and the SAE NAND, and on a VDDL shifter with two DC states. A single pull-down,
  HOLD on the detector output and a static NMOS strong against the shifter PMOS fixed them.
- Every bit read wrong at 0.90 V, -40 C in the macro. SAE stayed high into the next cycle's
  short precharge window, and the SA reconnected and pulled BLB to 0.66 V. The replica
  precharge and the detector reset now follow DWL, so SAE ends with the access.
- With four low-range replica stacks the sense run failed its rows (offset sigma 17.1 mV, the
  weakest split 38 mV at mean minus 3 sigma). Two low-range stacks and a 1.6/0.2 input pair
  met them.

## Sleep leakage above the plan's 430 nA

After the review the macro leaked 666 nA. Attempts at ff, 85 C, 1.32 V (sleep bench):

| Change | Sleep leakage |
|---|---|
| precharge off in sleep with its own PCHB foot | 516 nA |
| header in its diode state asleep, keepers on VDD | 611 nA |
| keepers moved to VDDP | 465 nA |
| SA isolation off in sleep, trimmed shifter (merged macro) | 464 nA |

The row's 500 nA is met. The plan's 430 nA is not, and stays in the pending list.

## Pattern run over the plan's CPU aim

The pattern took 1,078 CPU s at tt after the hazards were folded into 65 lines at an 8 ns
clock, against the plan's 600 s aim and 800 s cap. Solver settings (trtol, itl4, bypass, xmu,
the step ceiling, a smooth clock) left the time points unchanged. reltol 4e-3 in the pattern
bench alone cut it to 872 s with every figure unchanged. The cost of an iteration is set by the
device count (about 3,350 PSP devices at about 6 us each). In the CI run, with eight runs at
once, the eleven pattern runs took 885 to 1,304 CPU s, so the cap is still missed, and the whole
CI took 252 CPU minutes and 33 minutes of wall time against 180 and 30. This stays in the
pending list.

## First extracted column: read access 4.35 ns

The first drawn periphery put every device row in its own channel and ran each port down to
the bottom edge on Metal4. Extracted, the sense amplifier's inner nodes carried 10 to 21 fF of
wiring each (ql 21 fF, sl 19 fF, na 14 fF), against a few fF in the schematic, and SAE to Q
took 2.32 ns in the macro (access, ss, 1.08 V, 85 C): read access 4.35 ns against 3.2. Three
layout changes took SAE to Q in the column bench (ss, 1.08 V, -40 C) from 1,621 to 1,251 ps:
each n-row now shares its channel with the p-row above it, ports are labelled on their own
track instead of running to the edge, and the two halves of each differential pair take
mirror-image trunks with free slots around them and never run on neighbouring tracks. A wider
track pitch (0.62 um) made it worse (1,341 ps), because the drops and trunks grew longer.

The sense amplifier's output path was then sized for the drawn wiring: the output inverters'
PMOS from 0.8 to 1.6 um (VDDP, off in sleep), the shifter PMOS from 0.3/0.3 to 0.7/0.3, and the
Q pull-down from 0.3 to 0.8 um. Read access came to 3.184 ns at 85 C and 3.154 ns at -40 C
(access, ss, 1.08 V). Stronger shifter PMOS were faster but failed elsewhere: 1.0/0.3 no longer
lost to the set devices at VDD 0.90 V against VDDL 1.32 V (column bench, ss), and 0.5/0.13 added
about 3 nA of VDDL leakage a column (periphery leakage run, ff, 85 C). Wider output-latch set
devices and foot (MSZ, MSO 1.2 um, MEL 2.0 um) slowed the read, because zero and one carry their
gates. The Recorded runs document has every step.

With the 0.7/0.3 shifter PMOS, one sample of 30 in the sense bench (ss, 0.90 V) never flipped Q
although its split at SAE was 208 mV: the static NMOS (0.3 um) and the set devices (1.5 um)
lost to the PMOS in that draw. Static NMOS of 0.5 um, set devices of 2.0 um and a 3.5 um foot
read all 30 samples right, and cost read access again: 3.259 ns at 85 C. This is the third
recorded attempt on read access with the drawn column, which stays in signoff/pending with
that figure. The next step is a periphery drawn tighter than the row router does it, since
each sense amplifier node now carries 10 to 16 fF of wiring against a few fF of gates.

## Operating point at ss, -40 C failed with the extracted column

With the extracted column the write bench's operating point failed at ss, -40 C, 0.90 V (gmin
and source stepping, then a transient operating point with NaN), while tt and ss at 27 C
converged, and later the access bench's failed at ss, 1.08 V, -40 C after small sizing changes.
The same write run with the capacitors taken out of the extracted netlist converged, so the
couplings change the numerical path to an operating point that is hard to find, not the
circuit's DC solution. The nodes left free were bistable ones: the VDDL shifters behind the
output latches, and the bitline pairs, which the keepers hold as latches while the precharge
is off. The macro benches now preset the shifters together with the output latches, and the
write and access benches also preset the bitlines and column supplies at VDD. Option changes
(gminsteps, itl1, gmin, rshunt, the sparse solver) did not help.

## A planted layout fault that LVS could not see

The first layout fault exchanged BL and BLB where the array meets the periphery. LVS passed
it, because the bitcell is symmetric: the exchanged column is the same circuit with q and qb
renamed in every cell. It was replaced by a slip that changes the circuit, the array's VSS and
VDD lines typed in with their x positions exchanged, which shorts the supplies and fails LVS.

## Low-range reads at an 8 ns clock with the drawn column

The pattern run at ss, 0.90 V, -40 C read 256 bits wrong on the extracted column: every read
returned the first read's word. The wordline rose 2 ns after the clock edge and fell only after
the falling edge, so the precharge came back 0.6 ns into the next cycle and was on for 1.2 ns,
which left the drawn bitlines (about 35 fF with the cells) at 0.6 to 0.8 V, and the sense
amplifier's low side at 0.3 V, when the next read started. The sense bench at its 5 ns cycle
showed the same at ss, 0.90 V (weakest split 58 to 62 mV at mean minus three sigma). Both now
run the low range at a 10 ns cycle. In the sense bench the wordlines repeat every 1 us instead
of every 100 ns, because at a 10 ns cycle row 0's wordline came back with row 10's.

## Supply current with the drawn column

The supply bench (tt, 1.2 V, alternating read and write at 50 MHz) drew 207.1 uA on the
extracted column against 130, after 113.3 uA on the schematic with estimated wire loads. The
column bench shows where: one column draws 1.62 pC from VDD, 0.51 pC from VDDP and 0.17 pC from
VDDL in two writes and two reads, against 1.11, 0.30 and 0.08 pC with no wiring, and the sizes
changed for speed account for little of it. The drawn periphery carries about 247 fF of wiring
a column, where the plan's budget assumed the estimates (bitlines 9 fF, control lines 12 fF for
the whole row). The row stays in signoff/pending until the periphery is drawn tighter.

## Pattern run stopped on a timestep too small

With the extracted column the pattern run at ss, 0.90 V stopped at 243.8 ns on a timestep too
small at an input buffer of the macro (A0) in the CI run, and an earlier run of the same bench
stopped at 593.7 ns. The pattern's looser reltol (4e-3) is kept for the fast range only, and
the low range runs at 2e-3. Without the bitline preset the operating point failed at ff,
0.90 V as well, so the pattern bench presets the bitlines like the write and access benches.

Once the co-simulation took the routed controller's delays (0.479 ns in place of 0.762 ns at
every corner but ff), the CI run's pattern at sf, 0.90 V stopped the same way at 182.5 ns, at
the A0 buffer (xbuf_a0.net1) with reltol 2e-3, and CI failed on pattern_corners, half_select
and q_hold for that one run. At reltol 1e-3 the next CI run's pattern at ss, 0.90 V stopped
at its initial time point instead. With no time left in that session for a third setting
checked at every corner, the benches went back to the plan's 0.90 ns budget (0.762 ns of
co-simulation delay) and the pattern to 2e-3, the combination of the last green CI run. The
flow's delays stay in benches/cosim_delays.inc and in the recorded skewed runs, and read access
with them (2.966 ns at ss, 1.08 V, 85 C) is recorded but not what CI judges.

## CI over its CPU budget with the drawn column

The CI run on the extracted column took about 232 CPU minutes against 180, of which the eleven
pattern runs took 10,410 s (806 to 1,100 s each). A pattern run spends about 90% of its time
loading the PSP devices (ff, 0.90 V: 902 of 994 s of transient), about 3,350 of them at about
6 us each, so only fewer iterations help. A second round of solver settings on the first 17
cycles of the sf, 0.90 V pattern (run.sp copied from CI, one thread each, seven at once):

| Setting | Time points | Iterations | CPU s | Wordline edges against the default |
|---|---|---|---|---|
| default (reltol 2e-3) | 2,953 | 11,917 | 334 | |
| abstol 1e-10 | 2,953 | 11,907 | 337 | same |
| vntol 1e-5 | 2,967 | 11,761 | 321 | within 1 ps |
| trtol 20 | 2,953 | 11,917 | 345 | same |
| itl4 40 | 2,953 | 11,917 | 342 | same |
| step ceiling 1 ns | 2,772 | 11,427 | 337 | 5 to 11 ps later |
| chgtol 1e-13 | 1,365 | 7,147 | 243 | 55 ps later rising, 137 to 164 ps later falling |

Only the charge tolerance cuts the time points, and it does so by loosening the truncation
error on every small node, which moved the wordline edges by up to 164 ps; it is not taken.
The sense bench's transient (25 ps step ceiling, 27 of its 45 s) ran 40% faster with a 250 ps
ceiling, but its weakest split moved from 198.6 to 220.4 mV and trip to SAE by 47 ps (ss,
0.90 V, sample 1), so that ceiling stays too. The cost is set by the device count and the
simulated time; what is left is a shorter cycle, which the low range cannot take with the drawn
bitlines (see the 8 ns reads above). The CPU budget stays open in signoff/pending with this run
as its third recorded attempt, after the solver settings and the looser reltol of the pattern
run above.

## Header below the sense amplifier

To shorten the drawn bitlines for the supply current, the header's two rows went below the sense
amplifier, so that the bitlines reach the precharge and the sense amplifier without crossing
the header (layout/column.tcl rows reordered, the capacitor over the first channel; DRC clean).
The bitlines lost only 1.3 and 0.6 fF of their 23 and 21 fF, while VDDC, HOLD, HOLDB and SAE
each gained 3 to 5 fF to reach the header at the far end, and the column bench (tt, 1.2 V, two
writes and two reads) drew 2.352 against 2.341 pC, with SAE to Q 4 to 7 ps slower. The
bitlines' periphery wiring comes from their many drops and their coupling in the dense
channels, not from their length past the header. The rows were put back. This is the first
recorded attempt on the supply current with the drawn column.

## Reads after opposite data failed with mismatch at ss, 0.90 V, -40 C

The whole macro with the kit's mismatch models at ss, 0.90 V, -40 C and the low range's 10 ns
clock (read_mismatch bench, eight samples, every read after an access of the opposite word)
read wrong in 5 of 8 samples, 41 bits in all, with the weakest bitline split at SAE 42.8 mV.
In the low range the wordline and SAE stay high for most of the cycle, and the sense
amplifier's inner nodes sl and slb were restored only in sleep. Awake they recovered only
through the isolation devices from bitlines that were still precharging, so the next read
started with the previous access's imprint on them and the latch saw the new split less that
residue. The sense bench never showed it, because its precharge is on for about 7 ns of each
cycle and its VDDP is a source.

Two PMOS pull-ups to VDDP and an equalizer (0.5/0.13 each) now restore sl and slb while PCHB is
low. SAE has fallen by then, because PCHB follows the dummy wordline below 10% of VDD. The
same eight samples read every bit right, with the weakest split 112.1 mV. The devices sit in
the sense amplifier's second p-row, so the column keeps its width, but PCHB now reaches a second
channel and its extracted wiring grew from 2.9 to 13.4 fF a column. The access bench at ss, 1.08 V
gave 3.202 ns at -40 C and 3.261 ns at 85 C, against 3.211 and 3.259 ns before, and 5.61 ns at
0.90 V, -40 C. The restore costs supply current: at tt, 1.2 V, 50 MHz the supply bench drew
239.8 uA against 211.6 uA before, because the latched inner node is now recharged to VDDP in
every cycle and PCHB carries about 200 fF more over the 16 columns.

The bench needed two solver settings. Without a path to ground on every node (rshunt 1e12 Ohm)
the operating point failed in seven of eight samples. With the 250 ps step ceiling of the other
macro benches, samples stopped on a timestep too small at xbuf_a0.net1 about 0.3 ns after SAE,
which the sparse solver and reltol 1e-3 only moved. A 100 ps ceiling ran every sample, at
about 200 CPU s each. The pattern bench's stops at the same node (Pattern run stopped on a
timestep too small) may share this cause, which no run here has checked.

With the restore in place the RSEL short was taken out again (the latched node renamed). All
eight samples then read 16 to 18 bits wrong with splits of 1 to 29 mV, and the access bench
at ss, 0.90 V, -40 C read row 15 as the previous word. There BLB came back from 0 V only to
0.79 V in the precharge window (0.88 V with the short), because PCHB took about 1.5 ns to fall:
its pull-down was a 3 um NMOS over a 4 um one, behind a NOR3 of 2 um PMOS, and the restore's
wiring had added about 170 fF to the line. The short had been feeding VDDP, which runs that
logic. With the pull-down at 6 and 8 um and the NOR3's PMOS at 3 um, the eight samples read
right without the short (weakest split 164.6 mV), and the access bench at ss, 0.90 V read every
word (5.73 ns at -40 C, 5.01 ns at 85 C). The short is gone.

## RSEL pin shorted to its own latch by a name's case

The datasheet's supply runs at ff, 0.90 V, -40 C gave 10.7 uA from VDD, with VDD's current
negative (about -152 uA) between accesses and VDDP 28 mV above VDD. Zero-volt sources on the
controller's output buffers put the whole 152 uA on the RSEL pin. In spice/sram16x16.sp the
latched copy of RSEL is called rsel, and ngspice reads node names without case, so the pin (at
VDDL, 1.32 V at ff) drives the replica directly and fights the latch's VDDP output, feeding
VDDP through it whenever RSEL is high, that is in the low range. The fast-range rows (supply
current at 1.2 V, sleep at 1.32 V) never see it.

With the latched node renamed (rsell) the supply run at ff, 0.90 V, -40 C drew 194.3 uA, of
which 164.5 uA from VDD, and the wake bench at ss, 0.90 V still met its rows (45.2 ns). But the
access bench at ss, 0.90 V, -40 C (10 ns clock) then read 0x0000 for 0xAAAA: at SAE the
bitlines stood at 0.65 and 0.79 V with a 133 mV split (0.66 and 0.85 V, 185 mV with the short),
and VDDP fell to 0.783 V. Feeding the replica from the pin with no latch at all gave the same
failure, and a 40 x 40 um VDDP capacitor in place of 32 x 32 did not mend it. So the low range at
ss, -40 C has been reading on the current that the short pushes into VDDP. The short then stayed in
the netlist, listed in signoff/pending, until the low-range read held without it.

The short was removed once PCHB's pull-down had been strengthened (Reads after opposite data
failed with mismatch at ss, 0.90 V, -40 C).

## Sleep leakage over 500 nA once settled

Held 9.5 to 10 us into sleep (sleep_settled bench, ff, 1.32 V, 85 C), the macro drew 497.4 nA
with Q at 0x0000 and 507.9 nA at 0xFFFF, and with every cell at 1 instead of the checkerboard
about 13 nA more. The sleep bench's 498.2 nA averaged 2 to 10 ns after the operating point with
Q at 0x5555, so the row had no margin for the word held on Q or the data.

Each Q bit held high leaks about 0.66 nA more from VDDL, through the Q driver's off 0.8/0.13
NMOS. A Q driver of 0.4/0.13 and 0.8/0.3 took 11.7 nA off at 0xFFFF but made read access at
ss, 1.08 V, 85 C 88 ps slower (3.349 ns), so it was not taken. Note that the kit's lv NMOS leaks
more at longer L: off at ff, 85 C, 1.32 V, 0.8/0.13 leaks 1.45 nA, 0.8/0.2 4.25 nA and 0.8/0.5
10.7 nA, while the lv PMOS falls from 3.57 nA at 0.8/0.13 to 0.86 nA at 0.8/0.2.

The larger share was the bitline precharge. Asleep the bitlines sit near 0.1 to 0.34 V, so each
column's two off 1.0/0.13 precharge PMOS see about 1 V from VDD. At 1.4/0.18 they keep their
drive within 8% and leak about 40 nA less in all. That alone slowed PCHB's fall enough for 5 of
the 8 read_mismatch samples to fail at ss, 0.90 V, -40 C, which the stronger PCHB pull-down
above mended. The settled leakage is now 460.2 nA at 0x0000 and 470.8 nA at 0xFFFF, and 445.8 to
457.0 nA with every cell at 0 or at 1. The precharge PMOS and the PCHB driver added 9.5 uA to the supply
current at tt, 1.2 V (249.3 uA), under a tenth of that listed miss.

## Model agreed only with its own deck

The model bench compared the model with model/decks/write.sp, the same two-column deck that gives
the model its wordline, WEN and VDDC edges, so it agreed within 3%, while the macro's own write at
tt, 0.90 V, 27 C took 318.0 ps against the model's 249.8 ps (21.5%). The deck stood in for the
other 14 columns with gate loads sized before the sense amplifier's restore devices and without
their drawn wiring (1.47 fF on each wordline, 13.4 fF on PCHB, 4.8 fF on WEN and 8.0 fF on AST a
column), so its wordline rose faster and VDDC fell further by the crossing than in the macro.

The bench now runs the macro's write bench as well and judges the model against it. The decks
take the other columns' wiring and gates from the extracted column (benches/column_loads.inc).
With those loads and the replica the model gave 344.0 ps and the deck 337.7 ps (8.2%), because
the deck's VDDP fell to 0.765 V against 0.803 V in the macro. The deck had no RSEL input stage,
and in the macro the RSEL pin feeds VDDP through its own latch in the low range (see the RSEL
short above). With the RSTART and RSEL input stages as the macro has them, the model gave 321.0 ps
against 318.0 ps (0.9%). After the merge with the precharge PMOS at 1.4/0.18, the stronger PCHB
pull-down and the latched RSEL renamed, in the decks as in the macro, the model gave 342.4 ps
against the macro's 354.5 ps at tt, 0.90 V (3.4%). The write_mismatch bench holds the same circuit, and its nominal write
at tt, 0.90 V went from 241.1 to 324.6 ps.

Because write_mismatch now writes as the macro does, its 30 samples at ss, 0.90 V, -40 C took
487.4 ps on average with a sigma of 65.6 ps, and write_time_mismatch gave 684.2 ps (mean plus
three sigma) against 600 ps, where it had given 392.4 ps with the gate-only loads. The same
samples wrote in 440.7 ps without assist. The row is listed in signoff/pending with that figure,
and the bit-failure rate of the low range is now set by the write (4.3e-2 a bit at 0.90 V).

## Wordlines rose 118 mV on wake after PCHB's pull-down was strengthened

With PCHB's pull-down at 6 and 8 um, the CI run's wake bench at ss, 0.90 V saw every wordline
rise to about 115 mV before HOLD released (wake_early_move 13.2% of VDD against 10%), while
1.08 V stayed at 4.6%. Copies with one change each put it on the pull-down: 6.4% with the old
one and 12.5% with the new one, with or without the RSEL short. On wake the precharge now comes
back faster, and the bitlines' ramp couples into the wordlines through the cells' access
devices, where only a 0.3 um HOLD clamp holds them while VDDP is still low. The clamp is now
1.0 um, and the wake bench gave 6.1% at 0.90 V and 3.9% at 1.08 V.
