# bro-bitline

bro-bitline is a 256-bit SRAM macro, 16 words of 16 bits, on IHP SG13G2. It holds a
power-management chip's sequencing table and fault log and is power-gated between events.
Every row is one word, so an access reads or writes all 16 columns of one row. The macro runs
in a fast range (1.08 to 1.32 V) and a low range (0.90 to 1.00 V), from -40 to 85 C. In the low
range each column's pull-up supply (VDDC) is pulled down during a write, so the cell's pull-ups
lose the fight against the write driver. A sleep mode gates the periphery off and keeps the
data. A SystemVerilog controller on the chip's 1.2 V logic supply orders every access.

Every block is on transistors, and the binding rows are measured in the whole macro with the
controller co-simulated, at every corner that they name. The column is drawn, and every bench
that holds it simulates its extraction. The controller has its own self-checking bench and
goes through the kit's stock OpenROAD flow, whose delays the recorded skewed co-simulation and
the datasheet's runs use. A Python model of the column follows the macro's write time, within
3.4% at tt, 0.90 V (model 342.2 ps, macro 354.2 ps in the CI run), and doc/datasheet.md is
the macro's datasheet.

## Block diagram

```
 clock, requests (VDDL)                                  Q[15:0] (VDDL)
        |                                                       ^
 +------v-------+  A, D, WLEN, PRE, WREN, ASSIST,   +-----------+-------------------------------+
 |  controller  |  RSTART, RSEL, SLEEPB             |  sram16x16 (VDD, VDDL)                    |
 |  (rtl/, VDDL)|---------------------------------->|  input shifters and latches (VDDP)        |
 +--------------+                                   |  sleep header -> VDDP, HOLD (always on)   |
                                                    |  decoder, dummy wordline, WL drivers      |
                                                    |    (last stage on VDD, clamped by HOLD)   |
                                                    |  column x16: header -> VDDC, 16 bitcells, |
                                                    |    precharge, write driver, sense amp,    |
                                                    |    output latch (VDD), Q shifter (VDDL)   |
                                                    |  replica column -> SAE                    |
                                                    +-------------------------------------------+
```

| Block | Cells (cells/) | SPICE (spice/) |
|---|---|---|
| Bitcell array | bitcell | column, array |
| Column header with assist capacitor | header | column |
| Precharge, write driver, bitline keepers | prech_write | column |
| Sense amplifier, output latch, Q shifter | sense_amp | column |
| Replica column and SAE | replica | array |
| Row decoder and wordline drivers | predecode, row_driver | decoder |
| Sleep header, VDDP and HOLD | sleep_header | sram16x16 |
| Input shifters, latches and access sequencing | level_in, ctrl_latch, access_ctrl | sram16x16 |

## Results

Every figure below comes from the full `signoff run signoff/bitline.toml` of the CI run of
d77afdf (.ci/run on a clean clone: bitline SIGNOFF OPEN, column SIGNOFF PASS, exit 0, 3,848 s of
wall time on eight cores; the CI run of ad51489, on a faster host, gave the same figures in
2,160 s), with the drawn column extracted (capacitance only) in all 16 places of the array
and the other blocks on their schematics with estimated wire loads. Each is at the worst corner
and setting that the row names. Limits are the specification's. The rows below the line are the
project's own.

| Row | Limit | Result | Worst run (bench, corner) | Status |
|---|---|---|---|---|
| pattern_typical | 0 bits | 0 bits | pattern, tt 1.2 V 27 C | met |
| pattern_corners | 0 bits | 0 bits | pattern, all 5 corners at 0.90 V (10 ns clock) and 1.08 V (8 ns) | met |
| half_select | 0 cells | 0 cells | pattern, all 5 corners at 0.90 and 1.08 V | met |
| read_access | 3.2 ns, extracted | 3.284 ns (3.212 at -40 C), each Q loaded by one sg13g2_inv_1 input | access, ss 1.08 V 85 C | missed, pending |
| read_access_stretch | 2.5 ns | 3.284 ns | access, ss 1.08 V 85 C | stretch, missed |
| write_time | 600 ps, extracted | 502.6 ps | write (whole macro), ss 0.90 V -40 C | met |
| write_085_stretch | write succeeds | succeeds (645.4 ps) | write (whole macro), ss 0.85 V -40 C | stretch, met |
| read_snm | 60 mV | 86.8 mV (mean - 3 sigma, 30 samples) | snm, ff 0.90 V 85 C | met |
| sleep_leakage | 500 nA | 465.9 nA | sleep, ff 1.32 V 85 C | met |
| sleep_retention | 0 bits | 0 bits | sleep, ff 1.32 V 85 C | met |
| supply_current | 130 uA | 249.4 uA | supply, tt 1.2 V 27 C | missed, pending |
| wake_first_read | 50 ns | 45.5 ns from sleep_req (43.1 at 1.08 V) at a 20 ns clock, two periods plus the read access | wake, ss 0.90 V -40 C | met |
| wake_read_errors | 0 bits | 0 bits | wake, ss 0.90 and 1.08 V -40 C | met |
| model_write_agreement | 15% | 3.4% (model 342.2 ps, macro 354.2 ps) | model against the macro's own write, tt 0.90 V 27 C | met |
| logic_bench, logic_reset | 0 checks, 0 outputs | 0 checks, 0 outputs | logic (Icarus) | met |
| flow_route, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | 0 violations, 0.279 ns (slow), 0.102 ns (fast) | flow (stock OpenROAD flow, OpenSTA, 5% derate) | met |
| cosim_delays_current | the include matches the flow | matches | flow | met |
| sense_split_weak | 90 mV | 111.9 mV (mean - 3 sigma, 30 samples) | sense, ss 0.90 V -40 C | met |
| sa_offset | 15 mV sigma | 10.9 mV | sense, ss 0.90 V -40 C | met |
| sense_read_ok | every read right | 30 of 30 samples | sense, ss 0.90 V -40 C | met |
| sa_offset_found | no search at a bound | 0 of 30 samples | sense, ss 0.90 V -40 C | met |
| read_mismatch_errors | 0 bits | 0 bits in 8 of 8 samples (weakest split at SAE 164.7 mV) | read_mismatch (whole macro, every read after opposite data), ss 0.90 V -40 C | met |
| write_vddc_floor | 0.5 V | 0.638 V | write (whole macro), ff 0.90 V 85 C | met |
| write_time_mismatch | 600 ps | 678.8 ps (mean + 3 sigma, 30 samples) | write_mismatch (one column under the other columns' loads, writing as the macro does), ss 0.90 V -40 C | missed, pending |
| q_hold | 0 bits | 0 bits | pattern, all 5 corners at 0.90 and 1.08 V | met |
| sleep_leakage_settled | 500 nA | 475.0 nA with Q at 0xFFFF (464.4 at 0x0000) | sleep_settled, ff 1.32 V 85 C, 9.5 to 10 us into sleep | met |
| wake_cells_lost | 0 bits | 0 bits | wake from the collapsed state, ss 0.90 and 1.08 V -40 C | met |
| wake_early_move | 10% of VDD | 6.1% | wake from the collapsed state, ss 0.90 V -40 C | met |

signoff/column.toml signs off the drawn column alone in the same run: SIGNOFF PASS, with DRC
and LVS clean, its extraction, `column_function` met at tt, ss and ff, and its layout fault
caught by LVS. `make layout-rules` finds no LU.b or wide-metal violation on it. The three
planted faults of signoff/bitline.toml were caught by logic_bench, read_snm (38.0 mV) and
write_time (2,188.3 ps).

Other figures printed by the same run:

| Figure | Value | Run |
|---|---|---|
| clock to WLEN at the macro pin | 0.900 ns | access, ss 1.08 V 85 C |
| read stages against the plan (input, decoder and WL, WL to trip, trip to SAE, SAE to Q) | 0.229, 0.338, 0.106, 0.392, 1.319 ns against 0.20, 0.30, 0.20, 0.20, 0.45 | access, ss 1.08 V 85 C |
| bitline split at SAE | 168 mV (188 mV at -40 C) | access, ss 1.08 V |
| unassisted write | 473.2 ps | write, ss 0.90 V -40 C |
| driven bitline and VDDC at WL 50% | 0.48 V and 0.894 V, against the plan's 0.09 and 0.72 V | write, ss 0.90 V -40 C |
| VDDP droop in a write | 140.4 mV, over the plan's 100 mV | write, ff 0.90 V |

## Operation

A cycle starts at the rising clock edge. The controller's input latches are transparent while
the clock is low, so A, D and the level enables WREN, ASSIST, RSTART and RSEL settle in the low
phase. Only WLEN and PRE switch at the rising edge. When WLEN rises the macro closes its own
input latches. Precharge turns off on whichever of PRE and WLEN comes first, and the selected
wordline and the dummy wordline rise.

In a read the replica bitline discharges through the replica stacks (fewer in the low range,
RSEL high), and its detector fires SAE through a tapered driver for the 16 sense amplifiers.
While precharge is on, each sense amplifier's inner nodes are pulled to VDDP and equalized, so
every read starts from a balanced latch whatever the last access left on it.
The sense amplifier resolves and the output latch, on the always-on supply, takes the data only
while SAE is high, so Q holds through writes, idle cycles and sleep. The replica's precharge and
its detector reset follow the dummy wordline, so SAE ends with the access.

In a write the drivers pull one bitline of each pair low, and cross-coupled keepers hold the
other one high. The drivers start on the same first of PRE and WLEN that releases precharge,
ahead of the decoder. In the low range ASSIST starts at that point too. It turns each column's
header into a diode and shares VDDC with a small MIM capacitor held at VSS while idle, so VDDC
steps down before the cell fights back.

When the clock falls, WLEN drops. Precharge turns on again, and the input latches reopen, only
after the dummy wordline is below about 10% of VDD. This keeps a new address or data word from
reaching the array while the old wordline is still high. The benches clock the macro at 8 ns in
the fast range and at 10 ns in the low range, where at ss and 0.90 V an 8 ns cycle leaves the
drawn bitlines too little precharge time before the next read.

In sleep (SLEEPB low) the sleep header cuts VDDP and every column sits in its lowest-leakage
state: precharge off with the bitlines left at their leakage level, the header in its diode
state with the assist switches off, and the SA isolation off. HOLD, on the always-on supply,
clamps every wordline low and holds SAE, WEN and ASTEN off. On wake precharge comes back first,
and HOLD is released only after VDDP is good and the bitlines are high. The controller lowers
SLEEPB only at a rising edge that starts no access. It raises SLEEPB as soon as its request
latch sees sleep_req low, raises ready at the next rising edge, and accepts an access only at a
rising edge where ready was already high. So the macro has at least a whole period to wake. The
controller leaves reset asleep.

## Column layout

![Column layout](doc/column_layout.png)

The drawn core is one column, built by `make layout` from layout/column.tcl in Magic and painted
flat into one cell, `column`. The 16 bitcells sit at the top as mirrored pairs that share their
bitline contacts, and neighbouring pairs share the VSS and VDDC contact row. A tie row with a
substrate tie and an n-well tie closes the array at each end (layout/bitcell.tcl). BL and BLB
run on Metal2 at x = -1.12 and +1.12 um, VDDC on Metal2 on the column's axis, and each wordline
on a Metal1 strap labelled at the array's left edge.

The periphery below the array (layout/periphery.tcl) holds the sense amplifier, precharge and
write driver, and header, from the bottom up. Every device is drawn as its own active area with
a contact column on each side and its gate contact at the row's outer edge, and it takes its W
and L from the built schematic netlist, so a size changed in a schematic reaches the layout at
the next build. Which device sits where is a table in column.tcl. Each n-row faces up and the
p-row above it faces down into the channel they share: every terminal drops on Metal2 to a
Metal3 track there, and a net that reaches more than one channel runs on a Metal4 trunk. The
sense amplifier's input pair, latch, reset and restore devices are placed mirror-symmetric
about the column's axis, with the restore's equalizer on the axis. The trunks of each differential pair (BL and BLB, sl and slb, zero and one, ql and
qlb, na and nb) are mirror images with free slots beside them, and the two halves of a pair never
run on neighbouring tracks. The assist capacitor (2.9 by 2.9 um MIM) sits on Metal5 and
TopMetal1 above the header rows. The control ports are labelled on their Metal3 tracks, where a
row of columns would run them across.

| Figure | Value |
|---|---|
| Bitcell | 3.80 x 1.76 um (6.69 um2) |
| Array with its tie rows | 3.80 x 30.56 um |
| Periphery | 13.38 x 53.2 um |
| Column | 1,133.4 um2 (signoff lvs figure, column configuration in the CI run of d77afdf) |
| Extracted wiring, whole column | 269.2 fF (signoff pex figure, same run) |
| Extracted wiring of BL, BLB, VDDC | 23.1, 26.9, 13.6 fF (signoff extract of the same layout, `make column-loads`) |

The periphery is wider than the cells' pitch. A 16-column array needs it folded to 3.80 um or
shared between columns, which the single drawn column does not show.

signoff/column.toml signs the column off alone: DRC with zero markers in the kit's KLayout
deck, LVS against the four schematics, capacitance extraction, and one functional row
(`column_function`, write and read back both values in rows 3 and 12 at tt, ss and ff, with kit
buffers on the controls). Its planted fault exchanges the array's VSS and VDD lines where they
meet the periphery and must fail LVS. In signoff/bitline.toml the column has its layout key, so
every bench that holds the array simulates the extracted column in all 16 places.
## Controller flow

The controller goes through the stock OpenROAD flow (OpenROAD-flow-scripts at `$FLOW_HOME`,
platform ihp-sg13g2) by `make flow`, which runs flow/run_flow.py. The script calls the flow's
own Makefile with flow/config.mk, builds everything under build/flow with two cores, and never
writes into the flow's installation. It then times the routed netlist in OpenSTA, once with the
slow Liberty (1.08 V, 125 C) and once with the fast one (1.32 V, -40 C), each with the flow's
OpenRCX extraction of the routed design and a 5% derate (early 0.95, late 1.05). The bench
`flow` in signoff/bitline.toml runs the same script, and CI judges its three figures. A missing
tool, a failed flow step or a missing or garbled report line makes it exit with an error.

The configuration stays close to the stock flow. The flow repairs both corners (CORNERS = slow
fast) with a hold margin of 50 ps. The Liberty fanout limit of 8 holds on the clock tree too, so
the tree is built with clusters of 8 sinks and 100 um between buffers. Routing tracks follow the
cells' grid (0.48 um in x and 0.42 um in y on Metal1 to Metal5), global routing leaves 30% of
each layer free, and the fill cells are sg13g2_fill_1 and _2 without decaps. The stock Verilog
reader takes rtl/controller.sv as it is. Yosys maps its request latches to sg13g2_dllrq_1, so
reset is an asynchronous clear on every latch and flop.

### Constraints

flow/controller.sdc clocks the controller at 5 ns (200 MHz), the fastest clock that the macro is
planned for, so every slower clock of the benches only relaxes it. Requests arrive 0.1 to 1.0 ns
after the rising edge, like the outputs of a flop, and every output drives 17 fF (a macro input
shifter and 12 fF of control line). Reset keeps only a bound of half a period on its own tree.

The outputs are constrained by the clock edge that launches each change:

| Change | Launched by | Limit |
|---|---|---|
| WLEN rise, PRE fall | rising edge, through gates on clk | within 0.90 ns of the edge |
| WLEN fall, PRE rise, A, D, WREN, ASSIST, RSTART, RSEL, SLEEPB rise | falling edge, through the gates on clk or the opening latches | valid 0.4 ns before the next rising edge |
| SLEEPB fall with A, D and RSEL, PRE fall at sleep entry, ready | rising edge (the two flops) | valid 0.4 ns before the next rising edge |
| every change | either edge | at least 0.1 ns after its edge |

The floor of 0.1 ns bounds the skew against WLEN from the other side. A, D and the level
enables settle at least 0.5 ns before WLEN rises at the macro, and they hold for at least
1.7 ns after WLEN has risen in their cycle, well past the macro's 0.3 ns. Three false paths
remove changes that the logic never makes. start_latch moves only while clk is low, where the
gate holds WLEN and PRE. wake_latch falls only while awake holds SLEEPB high, and awake rises
only while wake_latch holds SLEEPB high. A fourth leaves the reset assertion untimed, which reaches the
outputs through the clears.

### Figures

The last run of `signoff sim signoff/bitline.toml flow --corner tt --samples 0 -j 1` took 52 s
of wall time and 64 CPU s (51 s of it in the flow) and gave:

| Figure | Slow corner | Fast corner | Printed as |
|---|---|---|---|
| Detailed-route violations | 0 | | route_violations |
| Worst setup slack | 0.279 ns | 0.641 ns | setup_slack_ns (worst of both) |
| Worst hold slack | 0.369 ns | 0.102 ns | hold_slack_ns (worst of both) |
| Clock to WLEN rise | 0.569 ns | 0.239 ns | wlen_rise_CORNER_ns |
| Clock to PRE fall | 0.617 ns | 0.259 ns | pre_fall_CORNER_ns |
| PRE fall after WLEN rise | 0.048 ns | 0.020 ns | pre_after_wlen_CORNER_ns |
| Cells in the routed netlist | 150 | | cells |

Synthesis gives 59 cells (24 latches, 2 flops and 33 gates). The flow adds port buffers, the
clock tree and 24 hold delay cells on the request inputs, because the latches close on the
tree's latency while a request may change 0.1 ns after the edge.

The script also writes build/flow/output_delays.txt, the earliest and latest clock-to-output
delay of every output bit at each corner, in ns from the edge that launches the change. It is
there for the co-simulation: scripts/cosim_delays.py turns it into the single delay of each corner
(benches/cosim_delays.inc), which the datasheet's runs used and the CI benches do not use yet
(see Open items), and `make skewed` gives every output its own extreme delay.
From the same run, with the bus bits folded together:

| Output | Slow min | Slow max | Fast min | Fast max |
|---|---|---|---|---|
| WLEN | 0.480 | 0.569 | 0.202 | 0.239 |
| PRE | 0.547 | 1.481 | 0.231 | 0.616 |
| WREN | 0.956 | 1.243 | 0.402 | 0.520 |
| ASSIST | 0.917 | 1.380 | 0.386 | 0.577 |
| RSTART | 0.913 | 1.234 | 0.383 | 0.514 |
| RSEL | 0.926 | 1.262 | 0.390 | 0.526 |
| SLEEPB | 1.294 | 1.451 | 0.537 | 0.605 |
| A[3:0] | 0.905 | 1.747 | 0.382 | 0.724 |
| D[15:0] | 0.899 | 1.821 | 0.379 | 0.754 |
| ready | 0.856 | 0.964 | 0.358 | 0.403 |

## Model

The model in model/ predicts the column's write time and read access from a handful of
measured currents and capacitances, and the bit-failure rate from the mismatch spreads. Its
bench, `model` in signoff/bitline.toml, measures every parameter at the corner that signoff
gives it and then compares the model's write time with that of the macro itself.

### Write time

We follow the row-5 cell that flips from 0 to 1. The write driver pulls BLB down from VDD as WEN
rises, at the driver's current for the WEN and BLB of the moment over the bitline's
capacitance. Once the wordline is up, qb discharges through its access device into BLB against
its own pull-up, and q charges from BL (held at VDD) and from its pull-up as qb falls. The two
nodes see their own capacitances, the capacitance between them and the charge that the rising
wordline couples in. Their pull-ups sit on VDDC, which steps down in an assisted write. The
model integrates these three node equations (scipy's solve_ivp) from the wordline at 50% and
stops when q crosses qb, which is the specification's definition of write time.

The wordline, WEN and VDDC are not modelled. Their edges come from a transistor write of row 5
(model/decks/write.sp), as the times at which each covers 10 to 99% of its swing, so the model
judges the column (driver, bitline and cell) and not the access control. That deck holds two
extracted columns under the macro's input stage, access control, decoder, replica and sleep
header. The other 14 columns are there as the load that the extracted column puts on each
wordline and on PCHB, WEN and AST: its drawn wiring, with every capacitor of the line taken to
ground, and the gates on the line. Without that wiring the deck's wordline rose from 10 to 90%
in 172 ps against 230 ps in the macro at tt, 0.90 V. VDDC is taken from the second column,
whose row-5 cell already holds the written value, so it shows the header's droop and the assist
share with no cell fighting them. The written cell's own pull on VDDC is left out.

The loads come from benches/column_loads.inc, which scripts/gen_column_loads.py writes from the
extracted column (`make column-loads`). The write_mismatch bench takes its other 15 columns from
the same file. The model bench stops with an error when the committed file differs from what its
own extraction gives, so a change to the column's layout must be followed by `make column-loads`.
The deck has the macro's RSTART and RSEL input stages too, because they load VDDP in the write.

### Read access

Read access is the clock edge to the wordline at 50%, then the time the weakest of the 256
cells needs to split the bitlines by six sigma of the SA offset (90 mV, from the 15 mV that the
sa_offset row allows), then SAE to Q. The split comes from the cell's read current, which follows
the wordline's edge, over the bitline capacitance near VDD. The weakest cell gives 2.66 sigma
less current than the mean (the lowest of 256 Gaussian draws). SAE to Q is measured in a
read of the extracted column with SAE from a kit buffer that fires just as the split is reached.
The model therefore gives the access that sensing needs, with SAE exactly on time.

### Parameters

The bench writes them into model_parameters.json in its run folder, and the model refuses a file
with a missing, non-numeric or misshapen entry.

| Parameter | Deck | How |
|---|---|---|
| access device, cell inverter and write driver currents | cells.sp | DC tables on 13 points from 0 to VDD: access device over gate and drain at four source levels, inverter over input and output at six VDDC levels, driver over WEN and BLB with its data input at the VDDP of the write |
| read current and its spread | cells.sp, spread deck | read current over the wordline; sigma from 64 cells with the kit's mismatch models at the same corner |
| node capacitances of q and qb, their coupling, wordline coupling | column.sp | ramps on the forced nodes of the extracted column, down and back up so that DC currents cancel |
| bitline capacitance for write and for read | column.sp | a current sink on a floating, precharged bitline of a second column, at the driver's current (to half VDD) and at the read current (to the 90 mV split) |
| edges of wordline, WEN and VDDC, clock to wordline, VDDP | write.sp | a write of two extracted columns, the other 14 as their loads on the control lines |
| SAE to Q | read.sp | one read of the extracted column |

The bitline capacitance depends on how fast the bitline moves. The sense amplifier's inner
nodes (10 to 16 fF of drawn wiring each) hang on it behind the isolation devices and follow
only as fast as that RC allows. At tt, 0.90 V the bitline shows 42.5 fF at the write driver's
current and 62.0 fF at the read current, so each operation uses the capacitance measured at its
own current.

### Agreement with the transistors

The transistors are the whole macro, as the write bench runs it for the write_time row: the
extracted column in all 16 places, the other blocks on their schematics and the controller
co-simulated. The model bench runs benches/write.sp itself, with the cells of its own run, and
takes the write bench's figure, the slowest of the 16 flips of row 5 (assisted in the low
range). The row model_write_agreement takes the model's absolute error against it. The bench
also prints the flip that the model follows (row 5, column 1, from 0 to 1) and the write of the
model's own deck. From `signoff sim signoff/bitline.toml model --corner tt --at vdd=0.9 --at temp=27 --samples 0 -j 1`:

| Figure | Model | Transistors |
|---|---|---|
| write time, tt, 0.90 V, 27 C | 342.4 ps | 354.5 ps (macro, column 1's flip also 354.5 ps) |
| write time of the model's deck | | 353.9 ps |
| write_error_pct | 3.4% (limit 15%) | |
| split of 90 mV, nominal cell, from WL 50% | 362.1 ps | 329.0 ps (read.sp) |
| read access | 3.116 ns | |

The bench took about 145 CPU seconds, 116 of them in the macro's write. The same command at
the other corners gave:

| Corner | Model write | Macro write | Deck write | Error |
|---|---|---|---|---|
| ss, 0.90 V, -40 C | 489.6 ps | 502.6 ps | 491.2 ps | 2.6% |
| ff, 0.90 V, 85 C | 242.2 ps | 286.5 ps | 276.7 ps | 15.4% |
| sf, 0.90 V, -40 C | 464.1 ps | 452.6 ps | 455.2 ps | 2.5% |
| fs, 0.90 V, 85 C | 269.3 ps | 292.5 ps | 286.4 ps | 7.9% |
| tt, 1.20 V, 27 C, no assist | 146.9 ps | 173.7 ps | 170.9 ps | 15.4% |
| ff, 1.32 V, 85 C, no assist | 108.5 ps | 144.3 ps | 137.7 ps | 24.8% |
| ss, 1.08 V, 85 C, no assist | 228.9 ps | 274.1 ps | 262.7 ps | 16.5% |

The deck follows the macro within 4.6% at every corner, but the model is faster than its deck
at the fast corners and in the fast range, because it leaves out the precharge. PCHB carries
the other columns' wiring and rises slowly, so the precharge devices still fight the write
driver when the wordline rises. The deck's waves at ff show it: at 0.90 V PCHB is at 0.23 V at
WL 50%, and 50 ps later BLB is at 0.46 V in the deck against 0.35 V in the model, and at 1.32 V
PCHB is at 0.25 V and BLB at 0.48 against 0.23 V (these waves are from the deck before the
precharge PMOS went to 1.4/0.18, which loads PCHB more). At ff, 0.90 V, in the fast range and at
ss, 1.08 V the model misses the macro by more than 15%, corners that no row judges.

At ss, 1.08 V, 85 C the model's read access is 2.607 ns (1.540 to the wordline, 0.324 for the
weakest cell's split, 0.742 SAE to Q), against the 3.284 ns that the access bench measured at
the same corner (`make characterize`). The difference is the replica timing. The replica fires
SAE when the split is about 168 mV rather than 90 mV, and in the macro SAE to Q took 1.320 ns
behind the tapered SAE driver, against 0.742 ns with a kit buffer on SAE in the model's read.

The configuration's second circuit fault drops a digit from the data device of the write
driver's BLB stack (0.4 um instead of 4.0 um), which moves the driver current that the model
takes. With it the write bench gave 1,988.5 ps at ss, 0.90 V, -40 C (`signoff sim
signoff/bitline.toml write --corner ss --at vdd=0.9` on a copy with the patch applied, before
the precharge PMOS and PCHB driver changes), so write_time fails, which is the row that the
fault names. The model bench at tt, 0.90 V on the same copy, after `make column-loads` there
(the narrow device moves the wiring of WEN by 0.5%), gave 1,615.8 ps for the model and
1,223.6 ps for the macro (32.1%), so model_write_agreement misses too.

### Bit-failure rate

`make bfr-runs` makes 30-sample runs at both ends of both ranges, each margin at its worst
corner: read SNM at ff, 85 C, the weakest bitline split at SAE and the SA offset at ss, -40 C,
and the write time of one column (write_mismatch) at ss, -40 C. `make bfr` turns them into
doc/bit_failure.md and doc/bit_failure.png (`BFR_VALUES` may name other values files, but every
range needs spreads at two supplies, which the CI run's values file, at 0.90 V only, does not
have).

A bit fails when any of three margins is below zero: the read SNM, the split less the SA's
offset (their sigmas add in quadrature), and the write-time limit of the write_time_mismatch
row (600 ps) less the write time. Each is a Gaussian with the mean and sigma of its 30 samples,
and the three are taken as independent. Within a range the mean runs on a straight line through
the two supplies and the sigma is the larger of the two, and the lines are carried on below the
range to find where the rate reaches 1e-9 a bit.

![Bit-failure rate](doc/bit_failure.png)

| Range | Rate at its lowest supply | Supply at 1e-9 a bit | Margin that sets it |
|---|---|---|---|
| low, assisted | 5.5e-2 at 0.90 V | above the range (1.1e-5 at 1.00 V) | write, then sensing |
| fast, no assist | 7.8e-24 at 1.08 V | 0.805 V | sensing, then read SNM |

In the low range the write sets the rate. Its 30 samples at ss, 0.90 V, -40 C took 509.3 ps on
average with a sigma of 56.7 ps, so the 600 ps limit is only 1.6 sigma away. The slowest sample
took 635.3 ps, and two of the 30 took over 600 ps. The unassisted pass of the same samples took
452.2 ps on average, so at this corner the assist slows the write instead of helping it. These
spreads come from `make bfr-runs` on the design before the wordline clamp was widened to 1.0 um
(the write_time_mismatch row of the CI run gives the same circuit's figure).

In the fast range every margin is at least 9.4 sigma, so the rate is far below 1e-9. Its 1e-9
supply is a straight line carried 0.28 V below the measured supplies, so it says where the
margins run out, not a measured failure. The fast range's write line is optimistic below its
range: it puts the unassisted write at 324 ps at 0.90 V, while the unassisted pass of the
write_mismatch samples there took 452 ps on average. The read SNM hardly moves with supply (124
to 126 mV mean at ff, 85 C, from 0.90 to 1.08 V, and 119 mV at 1.32 V), and at 1.32 V it is the
narrowest margin.

## Datasheet

doc/datasheet.md is the macro's datasheet: its pins and operation, read access and write time
at every corner and both temperature ends in both ranges, supply current, sleep leakage, wake,
read SNM, sensing, the model's bit-failure rate and the column's area, each with the run that
made it, and its known issues.

## Ports of sram16x16

| Port | Direction | Supply | Function |
|---|---|---|---|
| VDD, VDDL, VSS | supply | | macro supply, logic supply, ground |
| A[3:0], D[15:0] | in | VDDL | row address and write data, set up before WLEN rises and held until it has risen |
| WLEN | in | VDDL | wordline enable, high for the access phase |
| PRE | in | VDDL | low releases precharge for the access phase |
| WREN | in | VDDL | write, a level for the whole cycle |
| ASSIST | in | VDDL | assisted write in the low range, a level for the whole cycle |
| RSTART, RSEL | in | VDDL | read, and the replica strength (high in the low range), levels |
| SLEEPB | in | VDDL | low: periphery off, wordlines clamped, data and Q held |
| Q[15:0] | out | VDDL | read data, held until the next read |

The controller (rtl/controller.sv) takes clk, rst_n, en, we, addr[3:0], din[15:0], lowv and
sleep_req, and gives ready and the macro inputs above.

## Run time

CPU seconds of one ngspice run, from `Total elapsed time` in each run's log, in the CI run of d77afdf
(eight runs at once on eight cores). Transient benches use KLU at reltol 2e-3. The pattern bench
runs the fast range at an 8 ns clock and reltol 4e-3, and the low range at 10 ns and 2e-3.

| Bench | Runs in CI | CPU time of the longest run | CPU time in all | Plan's cap |
|---|---|---|---|---|
| pattern (65 lines) | 11 | 1,754 s | 16,210 s | 800 s (aim 600) |
| access (6 lines) | 2 | 271 s | 510 s | 180 s |
| supply (5 lines at 20 ns) | 1 | 216 s | 216 s | 180 s |
| sleep (leakage, one wake and 16 reads) | 1 | 566 s | 566 s | 300 s |
| sleep_settled (10 us asleep, two Q words) | 2 | 132 s | 261 s | |
| wake (4 lines at 20 ns) | 2 | 236 s | 399 s | 180 s |
| write (whole macro, 4 lines) | 6 | 319 s | 1,526 s | 180 s |
| read_mismatch (whole macro, 8 lines, 8 samples) | 8 | 505 s | 3,275 s | |
| model (its decks and the macro's write) | 1 | 263 s | 263 s | |
| write_mismatch (one column, 30 samples) | 30 | 60 s | 1,296 s | |
| sense (column and replica, 30 samples) | 30 | 120 s | 2,857 s | |
| snm (one cell, 30 samples at 10 settings) | 300 | under 1 s | | |
| column (column alone, three corners) | 3 | 18 s for the three | | |

The whole CI run took about 28,240 CPU s of ngspice (471 minutes) and 3,848 s of wall time,
over the plan's 180 CPU minutes and 30 minutes. On the host of the CI run of ad51489 the same
runs took 15,310 CPU s and 2,160 s, and each bench's longest run took 1.7 to 2.9 times as long
here. A sense sample took 119.8 s against the bench's 2 minutes, so the time limits of sense, wake,
read_mismatch and write_mismatch were raised to at least about 1.5 times the longest run. The
flow and the logic benches add little. Every macro bench simulates the extracted column, and
the low-range pattern runs at a 10 ns clock and the tighter reltol, which is where most of the
time goes. The Recorded runs document has the cost of a macro run and the settings that were
tried.

## Using it

The project needs these tools on PATH, as installed on the design machines: `signoff` (the
sign-off command), ngspice 45 with XSPICE and its Icarus bridge (d_cosim, `ivlng`), xschem,
Magic 8.3, Icarus Verilog 13, Yosys with read_slang, GNU make and Python 3.11 with venv. The
controller flow needs OpenROAD, OpenSTA (`sta`), KLayout and OpenROAD-flow-scripts at
`$FLOW_HOME`. The IHP
SG13G2 kit must be under `$PDK_ROOT/ihp-sg13g2`, with its Magic technology files. numpy, scipy,
pytest, matplotlib and klayout come from PyPI into `build/venv`.

Two commands do all the set-up:

    make pattern    # builds netlists and the controller, runs the typical pattern on transistors
    make test       # runs the measurement scripts' tests (the command that .ci/run calls)

`signoff sim signoff/bitline.toml BENCH --corner tt` runs one bench while designing.
`.ci/run` builds everything (netlists, the controller and the column layout), runs the tests
and the layout rule check, and then `signoff run` on every configuration in signoff/. The recorded runs outside CI have their own targets, and their figures are kept in the
Recorded runs document under doc/:

| Target | Run |
|---|---|
| `make probe` | four accesses at ss, 0.90 V, for the cost of a macro run |
| `make cell-leak` | one cell, the column periphery, one header and the read path asleep at ff |
| `make sleep-split` | the macro's sleep current by block and supply at ff |
| `make wake-fast` | the wake at an 8 ns clock |
| `make write-loads` | the assisted write with the cap corner low and the wires 20% high |
| `make crossings` | write, wake and sense at the supply crossings and the write at the opposite cap corners |
| `make samples` | 300-sample SNM, sensing and write runs with a second seed |
| `make bfr-runs`, `make bfr` | 30-sample spreads at both ends of both ranges, and the bit-failure rate from them |
| `make doc/column_layout.png` | the layout picture above, from the built column |
| `make characterize`, `make datasheet` | access, write, supply and sleep over the corners, temperatures and ranges, the snm, sense and wake benches at their rows' corners (at three times the benches' time limits), and the datasheet's tables and plots from them |
| `make skewed` | the hazard sequence with each controller output at its own extreme delay from the flow, at ss and ff in both ranges |
| `make cosim-delays` | the co-simulation delay of each corner (benches/cosim_delays.inc) from the flow's timing |

## Controller benches

The controller has its own benches in Icarus, apart from the co-simulation. benches/logic_tb.sv
drives the controller like a user whose requests change 100 ps after each rising edge of a 10 ns
clock, and holds each request until it is taken. Its outputs go into benches/sram16x16_model.sv,
a behavioural model of the macro that stores the words written and returns them on Q.

The model counts every macro input that breaks the plan's rules:

| Rule | Checked |
|---|---|
| Sleep | with SLEEPB low, every other input is low |
| Precharge | PRE falls as WLEN rises and returns as WLEN falls, so it is high whenever the macro is awake and idle |
| Setup and hold | A, D, WREN, ASSIST, RSTART and RSEL settle at least 0.4 ns before WLEN rises and stay put until it falls |
| Access | exactly one of WREN and RSTART, ASSIST only for a low-range write, RSEL equal to the range pin |
| Wake | WLEN at least 5 ns after SLEEPB rises, and no access cut short by SLEEPB |
| Unknowns | no input unknown once the controller has left its first reset |

The bench itself checks the controller's cycle rules at every rising edge: an access starts
exactly where en was high and ready already was, with the row, kind and data of the request.
ready follows sleep_req, SLEEPB falls only at a rising edge that starts no access, SLEEPB is
high whenever the request latch sees sleep_req low, and the first WLEN comes at least a period
after SLEEPB and at most two periods after sleep_req falls. It also compares every read with
its own record of the array. The cases are writes and reads in both ranges, back-to-back
accesses (read after write to the same row and to another one, write after write), range
changes between accesses and in sleep, sleep entry with a write or a read in the same cycle as
sleep_req, wakes in either clock phase with the first access waiting, and a reset in every state
of the controller: asleep (held across two edges), waking, awake and idle, with a request
latched, during a read, during a write, with sleep pending, and just before an edge. An access
that the reset cuts short loses its row or its read, in the model and in the bench's record.
`failures` adds up the bench's and the model's failed checks.

benches/reset_tb.sv starts with every input unknown, asserts reset, and samples each output on
its own every 100 ps and after each change, through reset and the traffic that follows, with
reset asserted again in the high phase during an access and with the inputs unknown.
`reset_unknowns` counts the outputs that were ever unknown.

scripts/logic_bench.py compiles both with iverilog, runs them with vvp and prints the two
figures. It exits non-zero if a compile or run fails or a figure line is missing or garbled.

    make logic                                                   # both benches, figures printed
    signoff sim signoff/bitline.toml logic --corner tt           # the same, judged against the rows
    python3 scripts/logic_bench.py --controller my_controller.sv # another version of the RTL

The logs (logic_tb.log with each failure and its time, reset_tb.log) go to build/logic, or to
the run folder under signoff. tests/test_controller.py keeps the edge-by-edge sleep and wake
cases of tests/cases/controller_tb.sv, and tests/test_logic_bench.py runs both benches on the
controller and on a few slips of it. The planted fault (tests/faults/sleep_at_access_edge.patch)
lets SLEEPB fall at the edge of an access taken together with sleep_req, and must fail
logic_bench.

## Sign-off

`signoff` judges the benches against the specification's limits in
signoff/bitline.limits.toml, which is a locked copy and is never edited here. Only a last line
of SIGNOFF PASS is signed off. While rows and parts stand in signoff/pending the verdict is
SIGNOFF OPEN, and no release is cut.

## Open items

signoff/pending lists every row, part and planted fault that is not met or not built, with the
reason. CI prints it after the sign-off run.
