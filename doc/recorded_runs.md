# Recorded runs

These runs are made outside CI by the make targets named in each section, on the schematic,
one thread a run. Their figures are copied here from the run folders under build/.

## Cost of a macro run

The whole macro is about 3,150 PSP transistors plus the kit buffers that feed it. With the KLU
solver each Newton iteration costs about 21 ms at ss, 0.90 V, of which the device load is 94%,
so the cost per iteration is set by the device count (about 6 us a device). The levers are the
number of cycles and the time points in each, not the solver settings.

Probe bench (`make probe`), four accesses, ss, 0.90 V, -40 C, KLU:

| Change | Transient iterations | Note |
|---|---|---|
| 10 ns clock, 250 ps step ceiling | 3,588 | 868 time points, 196 rejected, 113.5 s in all |
| 8 ns clock | 3,224 | about 10% fewer a cycle, no bit error |
| 1 ns step ceiling | 3,550 | no gain |
| abstol 1e-10 | 3,220 | no gain over the 8 ns clock |
| vntol 1e-5 | 3,195 | no gain over the 8 ns clock |
| 1 ps bridge edge | 3,342 | worse |

So the pattern runs at an 8 ns clock and folds the hazard pairs into its own order (64 accesses
after the wake line), and the supply bench measures two read and write pairs from a preset
checkerboard instead of a written one.

The operating point costs more than its iteration count suggests. On the probe bench at tt,
1.2 V it took 365 iterations and 47 s of the run's 120 s, about 130 ms an iteration, while a
transient iteration costs about 19 ms. Dynamic gmin stepping is needed every time (itl1 500 and
noopiter gave 294 iterations and the same time), and an `op` alone on the same deck, without
the initial conditions and the co-simulation, took 210 iterations in 5 s. The transient's time
points were unchanged to the digit with trtol 20 (before or after `klu` in the option line) and
with itl4 25, so truncation error and Newton failures do not set the step. reltol 5e-3 cut
transient iterations by 23% but the transient time by only about 8%, within the noise of a
loaded machine, and a clock from a smooth behavioural source instead of a pulse gave 836 time
points against 887 but more iterations. bypass=1 changed nothing either, nor did a damped trapezoid (xmu 0.4 and 0.3), although the
stored waves show trapezoidal ringing of about 67 mV on the latch enables and the devices'
internal gate nodes after each falling edge. The operating point's cost comes with the initial conditions:
the same deck with every `.ic` turned into a `.nodeset` took 246 iterations and 17 s, but a
node set does not pin a bistable cell to its preset data, so the benches keep `.ic`. None of
these went into the benches.

| Run | Transient iterations | Time points (rejected) | CPU s |
|---|---|---|---|
| pattern, tt, 1.2 V, 27 C (65 lines at 8 ns) | 46,981 | 11,924 (2,552) | 1,078 |
| supply, tt, 1.2 V, 27 C (5 lines at 20 ns) | 5,028 | 1,663 (152) | 175 |
| probe, tt, 1.2 V, 27 C (5 lines at 8 ns) | 3,369 | 887 (178) | 120 |
| probe, reltol 4e-3, run beside the line above | 2,749 | 676 (106) | 97 |
| pattern, tt, 1.2 V, 27 C, reltol 4e-3 | 38,256 | 8,914 (1,603) | 872 |

Within a cycle of the pattern the time points gather at the rising edge, in the access
(0.75 to 1.75 ns after the edge) and for 2 ns after the falling edge, where the access ends,
the bitlines are restored and the next address and data enter the transparent latches. The
falling-edge half takes more points than the access itself.

## 300-sample runs

`make samples-snm`: the snm bench with 300 samples and seed 2 at every corner and both
temperature ends, 0.90 V (3,000 runs).

| Corner | Mean | Sigma | Mean - 3 sigma | Least sample |
|---|---|---|---|---|
| tt -40 C | 194.4 mV | 11.9 | 158.6 | 159.1 |
| tt 85 C | 157.8 | 11.8 | 122.4 | 122.9 |
| ss -40 C | 214.5 | 11.9 | 178.9 | 180.2 |
| ss 85 C | 186.5 | 11.9 | 151.0 | 151.7 |
| ff -40 C | 171.2 | 11.9 | 135.5 | 135.7 |
| ff 85 C | 128.6 | 11.8 | 93.2 | 94.0 |
| sf -40 C | 216.2 | 12.0 | 180.2 | 180.6 |
| sf 85 C | 182.2 | 11.9 | 146.4 | 146.8 |
| fs -40 C | 173.6 | 11.8 | 138.2 | 138.7 |
| fs 85 C | 134.3 | 11.7 | 99.2 | 99.9 |

The row read_snm is met at every corner (worst 93.2 mV at ff, 85 C, against 60), and so is
the plan's 90 mV. The 30-sample CI run with seed 1 gave 86.8 mV at the same corner.

`make samples-sense` and `make samples-write`: the sense bench and the column write bench under
the real access control, decoder and sleep header, 300 samples with seed 2 at ss, 0.90 V,
-40 C, on main after the three blocks were merged.

| Figure | Mean | Sigma | Judged | Range of the samples | 30-sample CI run |
|---|---|---|---|---|---|
| weakest split at SAE | 361.1 mV | 33.4 | 261.0 mV (mean - 3 sigma, at least 90) | 287.7 to 476.8 mV | 266.5 mV |
| SA offset | | 9.07 mV | 9.07 mV (sigma, at most 15) | -24.3 to 32.7 mV | 7.5 mV |
| assisted write | 297.5 ps | 34.6 | 401.4 ps (mean + 3 sigma, at most 600) | 206.9 to 406.6 ps | 388.2 ps |
| unassisted write | | 38.7 | | 233.8 to 482.8 ps | |

Every one of the 300 sense samples read its 16 bits right with no offset search at a bound, and
every write sample wrote with and without the assist. The lowest VDDC in an assisted write was
0.664 V. With 300 samples the sigma of the offset came out higher than with 30 (9.1 against
7.5 mV), still inside its row.

## Wake at the shortest clock

`make wake-fast`: the wake bench at an 8 ns clock, ss, 0.90 V, -40 C, from the collapsed state
with sleep_req falling just after a rising edge. Figures are times after SLEEPB rises.

| Clock | First data after sleep_req | VDDP good | Bitlines precharged | HOLD release | HOLD to first WLEN | Clock to Q |
|---|---|---|---|---|---|---|
| 20 ns (CI bench) | 44.63 ns | 3.62 ns | 3.41 ns | 5.02 ns | 25.0 ns | |
| 8 ns | 20.75 ns | 3.63 ns | 3.41 ns | 4.99 ns | 7.02 ns | 4.85 ns |

Both read every bit right and lost no cell. These runs were made on the sleep branch before the
write and read paths were merged. At ff, 1.32 V the detector released HOLD 1.42 ns after SLEEPB
with VDDP at 1.198 V.

## Write under skew and load corners

Column write bench (one column under the real access control, decoder and sleep header), tt,
0.90 V, PRE moved against WLEN at the macro pins:

| PRE against WLEN | Write time | Bitline and VDDC at WL 50% |
|---|---|---|
| together | 271 ps | |
| 0.3 ns late | 396 ps | 0.86 V bitline |
| 0.6 ns late | 378 ps | |
| 0.3 ns early | 196 ps | 0.003 and 0.695 V |

`make write-loads`: the macro write bench at ss, -40 C with the cap corner at its low end (MIM
and wires at 0.9) and the wire estimates 20% high, made before the keepers moved to VDDP:
286 ps at 0.90 V and 372 ps at 0.85 V, VDDC minimum 0.696 and 0.658 V, unassisted 336 and
453 ps. The keeper move added about 11 ps at ss in the nominal run.

## Leakage of the column blocks asleep

`make cell-leak` at ff, 85 C, 1.32 V, settled, one column of 16 cells:

| Part | First cut | Now |
|---|---|---|
| header's own devices | 4.13 nA | 2.37 nA |
| cells under the header | 13.27 nA (VDDC 1.32 V) | 11.35 nA (VDDC 1.218 V) |
| SA isolation | 1.44 nA | 0 |
| sense amplifier from VDD | 1.24 nA | 1.40 nA |
| sense amplifier from VDDL | 2.31 to 2.48 nA | 3.02 to 3.10 nA |
| replica column (one a macro) | 10.0 nA | 3.57 nA |

`make sleep-split` splits the macro's sleep current by block from one run whose parts add up to
the sleep bench. On the sleep branch with the write path merged in, it gave cells 154 nA,
prech_write 195 nA (keepers still on VDD), sense amplifiers 70, input shifters 63, column
headers 38, decoder 19, sleep header 10, input latches 9, access control 9 and replica 3 nA.
The merged macro leaks 463.8 nA in the sleep bench (VDD 382.1, VDDL 81.8).

## Supply and capacitor crossings

`make crossings`: the write, wake and sense benches, one nominal run each, at the supply
crossings, and the write at the cap corner opposite to its transistor corner. The cap corner
scales the MIM capacitors and the wire estimates together (0.9 or 1.1). Made on main after the
three blocks were merged.

| Corner | VDD | VDDL | Write (unassisted) | VDDC min | VDDP droop | Wake first read | HOLD after SLEEPB | Sense split of the weak cell |
|---|---|---|---|---|---|---|---|---|
| ss, -40 C | 0.90 V | 1.32 V | 264 ps (327) | 0.673 V | 79 mV | 43.5 ns | 5.38 ns | 456 mV |
| ff, 85 C | 0.90 V | 1.08 V | 179 ps (186) | 0.678 V | 100 mV | 42.3 ns | 3.01 ns | 428 mV |
| fs, 85 C | 1.32 V | 1.08 V | 113 ps, fast range | 1.302 V | 172 mV | 41.7 ns | 2.03 ns | 464 mV |
| sf, -40 C | 1.32 V | 1.08 V | 117 ps, fast range | 1.298 V | 160 mV | 41.6 ns | 1.89 ns | 384 mV |
| ss, -40 C, cap 0.9 | 0.90 V | 1.08 V | 327 ps (359) | 0.690 V | 78 mV | | | |
| ff, 85 C, cap 1.1 | 0.90 V | 1.32 V | 157 ps (177) | 0.666 V | 98 mV | | | |

Every write succeeded and read back, every wake read every bit right with no cell lost and no
wordline or header gate moving more than 3.3% of VDD before HOLD released, and every sense run
read right with its offset search inside its bounds. Two figures miss the plan: VDDP droops 160
to 172 mV in the write at VDD 1.32 V (the plan allows 100 mV), and at fs HOLD released 2.03 ns
after SLEEPB, just before VDDP reached 90% of VDD (2.06 ns). Both stand in the pending list.

## Drawn column

Runs made while the column was drawn, each by `signoff sim` at one corner, on the extracted
column unless marked. The column bench (benches/column.sp) is the column alone with kit buffers
on its controls, run here with extra measures of the sense amplifier's inner nodes.

Wiring that the extraction puts on the column's nets, in fF (signoff extract):

| Layout | BL | BLB | VDDC | SAE | sl | slb | ql | zero | na |
|---|---|---|---|---|---|---|---|---|---|
| Array alone (Magic extraction of the 16 cells) | 8.0 | 8.0 | 8.0 | | | | | | |
| First periphery: one channel a row, ports run to the bottom edge | 25.4 | 26.7 | 14.4 | 23.2 | 19.0 | 15.5 | 21.4 | 14.2 | 14.1 |
| Shared channels, ports on their tracks, pairs apart | 22.4 | 20.2 | 13.0 | 15.1 | 15.4 | 14.2 | 12.4 | 10.8 | 9.8 |
| Same, track pitch 0.62 um | 23.6 | 20.9 | 13.2 | 15.8 | 17.6 | 16.1 | 13.5 | 10.1 | 10.8 |
| Header at the bottom, prech_write under the array | 21.1 | 19.5 | 17.7 | 18.4 | 15.6 | 14.5 | 13.2 | 11.1 | 9.8 |

The header stays at the top, next to the array, because moving it down cost more on SAE and
VDDC than it saved on the bitlines.

SAE to Q in the column bench (ss, 1.08 V, -40 C), Q falling: 439 ps on the schematic, 1,621 ps
on the first periphery, 1,251 ps with shared channels. Sizes tried on the last layout:

| Sense amplifier sizes | SAE to Q | Column bench at VDD 0.90 V, VDDL 1.32 V, ss | VDDL leakage a column, ff, 85 C |
|---|---|---|---|
| As before the layout | 1,251 ps | works | 2.74 nA |
| Output inverter PMOS 1.6, Q pull-down 0.6 | 1,100 ps | works | 3.26 nA |
| same, shifter PMOS 0.5/0.3 | 875 ps | works | 3.38 nA |
| same, shifter PMOS 0.7/0.3 | 774 ps | works (sf and fs too) | 3.50 nA |
| same, shifter PMOS 1.0/0.3 | 708 ps | Q never flips | 3.67 nA |
| shifter PMOS 0.5/0.13, static NMOS 0.6, Q pull-down 0.5 | 719 ps | | 5.82 nA |

The macro's access bench (ss, 1.08 V) gave 3.208 ns at 85 C with the shifter PMOS at 0.7/0.3
and the Q pull-down at 0.6 um, 3.184 ns with the pull-down at 0.8 um, and 3.194 ns once the
write stacks had grown. With the static NMOS at 0.3 um and the set devices at 1.5 um, one sample
of 30 in the sense bench (ss, 0.90 V) never flipped Q. Static NMOS 0.5 um, set devices 2.0 um
and their foot 3.5 um read every sample right and gave 3.259 ns.

Write in the macro (write bench, ss, 0.90 V, -40 C), with the WEN, PCHB and WL5 crossings of
the assisted write:

| Write stacks (WEN, data) | WEN driver | WEN 50% before WL 50% | Bitline at WL 50% | write_time | unassisted |
|---|---|---|---|---|---|
| 1.5 / 2.5 um | 14 um | 210 ps | 0.77 V | 707 ps | 668 ps |
| 1.5 / 2.5 um | 28 um | 303 ps | 0.55 V | 598 ps | 551 ps |
| 2.0 / 3.2 um | 28 um | | 0.45 V | 496 ps | 473 ps |
| 2.5 / 4.0 um | 28 um | 296 ps | 0.38 V | 451 ps | 433 ps |
| 3.0 / 5.0 um | 28 um | 288 ps | 0.35 V | 431 ps | 422 ps |
| 3.0 / 5.0 um | 14 um | | 0.84 V | 584 ps | 546 ps |

The 2.5/4.0 stacks with the 28 um WEN driver were kept. The sleep bench (ff, 85 C, 1.32 V) gave
482.3 nA with them.

Charge that one column draws in the column bench over two writes and two reads (tt, 1.2 V):
VDD 1.62 pC, VDDP 0.51 pC and VDDL 0.17 pC extracted, against 1.11, 0.30 and 0.08 pC on the
schematic with no wire loads. The sizes changed above account for little of it (VDDL 0.15 pC
with the old sense amplifier, VDDP 0.48 pC with the old write stacks), so the extra supply
current in the macro comes from the drawn wiring.

The pattern at ss with the low range at reltol 2e-3 and the bitlines preset read every bit right
at 0.90 V (1,081 CPU s) and 1.08 V, where the same bench at 4e-3 had stopped on a timestep too
small in the CI run. Without the bitline preset the operating point failed at ff, 0.90 V.

## Co-simulation at the routed controller's skews

`make skewed` runs the flow, writes a copy of benches/skewed.sp for each case in which every
controller output passes a d_buffer with its own delay from the routed controller's timing
(build/flow/output_delays.txt, 5% derate), less the 0.138 ns (slow) or 0.082 ns (fast) that the
dac bridge and the kit output buffer add, and runs the row-change hazards (3 to 4, 7 to 8, 15
to 0 with inverse data, write after write and read after read) with the extracted column. In
wlen_early WLEN takes its minimum and every other output, PRE included, its maximum; wlen_late
is the reverse. PRE's maximum (1.48 ns at slow) is that of its rise at the falling edge, so in
wlen_early precharge is released about 1 ns after WLEN rises. ss runs at -40 C with the slow
library's delays, ff at 85 C with the fast library's.

| Case | VDD | Bit errors | Half-select flips | Q hold errors | Read access | Write time (row 4) | CPU s |
|---|---|---|---|---|---|---|---|
| ss wlen_early | 0.90 V | 0 | 0 | 0 | 5.023 ns | 460.6 ps | 345 |
| ss wlen_early | 1.08 V | 0 | 0 | 0 | 2.822 ns | 230.3 ps | 346 |
| ss wlen_late | 0.90 V | 0 | 0 | 0 | 5.122 ns | 418.1 ps | 313 |
| ss wlen_late | 1.08 V | 0 | 0 | 0 | 2.904 ns | 201.5 ps | 317 |
| ff wlen_early | 0.90 V | 0 | 0 | 0 | 2.198 ns | 238.0 ps | 321 |
| ff wlen_early | 1.08 V | 0 | 0 | 0 | 1.581 ns | 160.2 ps | 332 |
| ff wlen_late | 0.90 V | 0 | 0 | 0 | 2.225 ns | 198.8 ps | 299 |
| ff wlen_late | 1.08 V | 0 | 0 | 0 | 1.617 ns | 135.7 ps | 317 |

Every case reads and writes every bit right, and the write (600 ps at ss, 0.90 V) and read
access (3.2 ns at ss, 1.08 V) limits hold at both skews. The unselected wordlines peaked at
8.8 to 15.4 mV.

## Sense restore, precharge and sleep leakage

Runs made while the sense amplifier's restore, the precharge PMOS and PCHB's driver were
changed, each by `signoff sim` at one corner on the extracted column (copies of the project
with one change each). read_mismatch is at ss, 0.90 V, -40 C with 8 mismatch samples,
sleep_settled at ff, 1.32 V, 85 C, and supply at tt, 1.2 V, 27 C.

| Design | read_mismatch (bits wrong, weakest split) | Settled leakage, Q 0x0000 / 0xFFFF | Supply current | Read access, ss, 1.08 V, 85 C |
|---|---|---|---|---|
| before the restore | 41 in 5 of 8 samples, 42.8 mV | 497.4 / 507.9 nA | 211.6 uA | 3.259 ns (CI) |
| restore, RSEL short kept | 0, 112.1 mV | | 239.8 uA | 3.261 ns |
| restore, short removed | 16 to 18 in every sample, 1.0 mV | | | |
| restore, Q driver 0.4/0.13 and 0.8/0.3 | | 488.7 / 496.2 nA | | 3.349 ns |
| restore, precharge 1.4/0.18 | 53 in 5 of 8 samples, 0.8 mV | 457.5 / 468.1 nA | 246.8 uA | 3.272 ns |
| and PCHB pull-down 6 and 8 um | 0, 155.6 mV | | | |
| and RSEL short removed (the design now) | 0, 164.6 mV | 460.2 / 470.8 nA | 249.3 uA | 3.282 ns (`make characterize`) |

With the design as it is now and every cell at 1 or at 0 instead of the checkerboard, the
settled leakage was 445.8 and 446.4 nA with Q at 0x0000 and 456.4 and 457.0 nA at 0xFFFF.

## Characterisation of the datasheet

`make characterize` on the design of ad51489 (CHAR_JOBS=8, eight runs at a time on eight
cores) made the datasheet's tables and plots. With the benches' own time limits, three of the
four supply runs at tt (-40 C at 0.90 and 1.2 V, 85 C at 1.2 V) and the write run at ss,
-40 C, 1.32 V stopped at their limits: away from 27 C the supply bench's operating point falls
back from gmin stepping to source stepping, and at ff, where every run finished, all but the
transient took 130 to 430 s of a run's 270 to 590 s. The characterisation's configuration now
triples the time limits. The supply runs at tt and the write runs at ss, -40 C over the four
supplies were then made again by hand with the same `signoff sim` commands under it (four
threads a run instead of one), and the snm, sense and wake runs, which `make characterize`
gained afterwards, were made the same way. The supply runs at tt finished in 284 to 663 s
(202.3 to 255.7 uA), and the write run at ss, -40 C, 1.32 V found no operating point
("timestep too small" after source stepping), which the datasheet lists as a known issue.
One sense sample of a run made beside eight other runs stopped at the bench's 2 minutes; run
alone with the tripled limit every sample finished, and the figures equal the CI run's (111.9
mV, 10.9 mV).
