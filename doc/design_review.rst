Design review
=============

The plan was reviewed before design work by reading and arithmetic, and the findings below were
fixed in it. A second reading of the plan added cases S1 to S4, and a review of the first cut
added findings 12 to 23. Each row names the failing case,
its severity, what we did about it and the test or run that covers it. Where the test is not built
yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Address, data and enables change at the falling edge while the old wordline is still
       high, so a row change (3 to 4) writes or reads the wrong row
     - high
     - The macro latches A, D and the enables when WLEN rises and reopens the latches only
       after the dummy wordline is below about 10% of VDD. Precharge turns on only after the
       dummy wordline is low
     - Hazard sequences 3 to 4, 7 to 8 and 15 to 0 with inverse data, read after write and
       write after write, in the pattern bench, which prints the peak of every unselected
       wordline (rows pattern_typical, pattern_corners, half_select)
   * - 2
     - The pattern bench could exceed the CI time
     - high
     - 100 ps step, shortest clock that passes, run time measured first
     - Run-time probe (four accesses, ss, 0.90 V): 174 s, about 590 iterations a cycle. The
       CPU time of every bench and the CI wall time are in the README. The pattern run is over
       its budget (about 1,480 s)
   * - 3
     - In sleep the HG clamp fights a gated driver's pull-up to VDDC
     - high
     - HG's last stage is on VDD and forced to header-on by HOLD. No stage on VDD, VDDC or VDDL
       is driven only from VDDP logic
     - Sleep bench prints the current of each supply and the highest HG of the 16 columns
       (2 uV at ff). The netlist test of the source-and-gate rule is not written yet
   * - 4
     - Cell leakage at ff, 85 C, 1.32 V had no derivation
     - high
     - Cell sized after a one-cell leakage run in both data states
     - One-cell leakage run in both data states (1.14 nA at ff, 85 C, 1.32 V) and the sleep
       bench. The macro's sleep leakage is still over its limit and stands open
   * - 5
     - The weakest of 256 cells splits too little when the replica fires
     - high
     - Replica fires at a nominal split of 180 mV or more, 3 replica cells in the fast range
       and 2 in the low range
     - Sense bench with mismatch at ss, -40 C, 0.90 V (rows sense_split_weak, sa_offset).
       The 300-sample make target is not built yet
   * - 6
     - The column supply droops too slowly for the assisted write
     - medium
     - A capacitor held at VSS is shared onto VDDC by ASSIST, with the diode header as floor
     - Write bench prints VDDC at WL 50%, at the crossing and its minimum (row
       write_vddc_floor). At ss, 0.90 V it gives 187 ps and a 0.675 V minimum, and with 10 fF
       more on VDDC (``--at vddc_extra=10e-15``) 190 ps and 0.696 V. VDDC at WL 50% is 0.79 V,
       above the plan's 0.8 VDD, because the share completes about when the wordline rises
   * - 7
     - Level shifting assumed VDDL at or above VDD
     - medium
     - Active-low SLEEPB into a cross-coupled shifter on VDD, cross-coupled input shifters
     - Crossing runs (sleep at ff with VDDL 1.08 V, pattern at sf with VDDL 1.32 V) are not
       run yet
   * - 8
     - Q is not held through writes and sleep, SAE could fire on wake
     - medium
     - Output latch on VDD loads only while SAE is high. SAE held by HOLD until VDDP is back
     - Pattern bench counts Q bits that change across writes and idle cycles (row q_hold).
       Wake bench compares the first read with the data set before sleep
   * - 9
     - The controller's clock to output cannot be 0.40 ns with the kit's slow cells
     - medium
     - 0.90 ns budget, held by the flow's output constraints. The co-simulation delay of each
       corner comes from the routed controller's timing
     - The flow prints WLEN's rise and PRE's fall at slow and fast (0.569 and 0.617 ns at slow)
       and a table of every output's delays. With 0.617 ns less 0.138 ns of harness the access
       bench printed 0.606 ns from clock to WLEN at the macro pin (ss, 1.08 V, 85 C). The CI
       benches keep the 0.90 ns budget for now, because with the flow's delays the low-range
       pattern stopped on a timestep too small (signoff/pending cosim_corner_delays)
   * - 10
     - Read SNM budget met its limit with no margin
     - medium
     - Budget of 90 mV for mean minus three sigma
     - Snm bench at all corners with 30 samples (row read_snm). The 300-sample make target is
       not built yet
   * - 11
     - Sleep header leakage against its on-resistance
     - medium
     - Header at most 12 um, VDDP decoupling, precharge and wordline last stages on VDD
     - Access and supply benches print the VDDP minimum, the sleep bench the header current
   * - S1
     - On wake the WL clamps and the HG forcing release before VDDP is up, so a half-powered
       decoder raises wordlines on discharged bitlines
     - high
     - WL clamps, HG forcing, assist switches, WEN, ASTEN and the SAE hold are all released by
       HOLD, which falls only after the VDDP detector and a delay. Precharge is on from WAKE
       until HOLD falls, so the bitlines are high first
     - Wake bench from the collapsed state (VDDP, bitlines, SA nodes and assist capacitors at
       0 V): rows wake_cells_lost (0 cells) and wake_early_move (largest swing of a wordline,
       header gate or assist switch gate before HOLD releases, 4.7% of VDD at ss, 0.90 V).
       WEN and ASTEN still rise while VDDP ramps, to 376 and 201 mV at 0.90 V and 471 and
       224 mV at 1.08 V (wake bench, ss, -40 C), and move no cell. This stays open
   * - S2
     - Unbounded skew between controller outputs loses a write or fires SAE early
     - high
     - WREN, ASSIST, RSTART and RSEL are levels set in the clock-low phase and latched by WLEN.
       Precharge turns off, and the write drivers and the assist start, on whichever of PRE
       and WLEN comes first
     - Column write bench with PRE 0.3 ns late (396 ps) and 0.3 ns early (196 ps) against
       271 ps with both together. The co-simulation with the routed controller's skews needs
       the flow and is not run yet (``skewed_cosim`` in pending)
   * - S3
     - Wake and leakage benches start with VDDP and the bitlines charged
     - high
     - The sleep bench takes the sleep state from its operating point with SLEEPB low and no
       preset on VDDP or the bitlines. The wake bench starts from the collapsed state by
       initial conditions
     - Sleep bench prints VDDP, VDDC and both bitlines at the start of its window (21.6 mV,
       1.32 V, 0.45 and 0.36 V at ff, 85 C) and their drift over it. Wake bench prints VDDP
       recovery, bitline precharge and HOLD release
   * - S4
     - SLEEPB timing cuts off the last write or gives the first read no wake time
     - medium
     - SLEEPB falls only at a rising edge that starts no access. It rises as soon as the request
       latch sees sleep_req low, ready at the next rising edge, and an access is accepted only
       at an edge where ready was already high
     - Icarus test of the controller (tests/test_controller.py): a write with sleep_req is
       done before SLEEPB falls, and the first WLEN comes at least one period after SLEEPB.
       The controller's bench around the macro model checks the same rules at every edge,
       with sleep entry and wake in both clock phases and a reset in every state (rows
       logic_bench and logic_reset).
       Wake bench at 50 MHz, worst phase: first data 43.9 ns after sleep_req at ss, 0.90 V
   * - 12
     - The binding write row was measured on a block bench that leads the wordline on an ideal
       VDDP. In the macro the write took 959 ps
     - high
     - WEN and ASTEN start on the first of WLEN and PRE through a three-stage path, 2 um write
       stacks with 2.5 um data devices, cross-coupled bitline keepers on VDDP. The write bench
       is the whole macro with the controller co-simulated
     - Write bench in the macro with the extracted column (write stacks 2.5/4.0 um and a 28 um
       WEN driver for the drawn bitline): 450.7 ps at ss, 0.90 V, -40 C, 576.7 ps at 0.85 V,
       VDDC minimum 0.634 V, unassisted 440.0 ps. Row write_time_mismatch on a column bench
       under the real access control, decoder and sleep header (30 samples): mean plus 3 sigma
       392 ps. The bitline (0.38 V) and VDDC (0.893 V) at WL 50% still miss the plan's levels
   * - 13
     - Sleep leakage misses its limit, mostly in states that need not leak
     - high
     - SA isolation off in sleep, header in its diode state with the assist switches off,
       precharge off with the bitlines at their leakage level, bitline keepers on VDDP
     - Sleep bench from the settled state at ff, 85 C, 1.32 V (row sleep_leakage): 463.8 nA on
       the schematic, 498.2 nA with the extracted column and the devices resized for its
       wiring, over the plan's 430 nA. ``make sleep-split`` splits it by block and supply and
       adds up to the bench
   * - 14
     - SAE fired 0.56 ns after the replica trip and the output path took 0.85 ns, so read
       access was 3.07 ns on the schematic
     - high
     - Tapered SAE chain on VDDP with a HOLD clamp, replica precharge and detector reset from
       DWL, Q shifter set straight from the SA
     - Access bench prints each stage of the budget and the split at SAE in both ranges.
       2.474 ns at ss, 1.08 V, 85 C on the schematic. With the extracted column 3.259 ns at
       85 C and 3.211 ns at -40 C, over the row's 3.2 ns (pending): extraction added 32%, not
       the 10 to 15% of the plan, because each sense amplifier node carries 10 to 16 fF of
       drawn wiring (SAE to Q 1.281 ns, trip to SAE 0.414 ns)
   * - 15
     - The first access after wake got only half a clock period
     - medium
     - Controller rule of S4
     - ``make wake-fast`` (8 ns clock, ss, 0.90 V): 7.0 ns from HOLD release to the first
       WLEN, clock to Q 4.85 ns, no read error
   * - 16
     - A single 0.90 ns output budget cannot be met by a controller whose outputs launch at
       both edges
     - medium
     - Outputs constrained by launching edge, with minimum delays that bound the skew
     - Flow bench (flow/run_flow.py): no route violation, setup slack 0.279 ns and hold slack
       0.102 ns at a 5 ns clock with a 5% derate. Co-simulation at each output's own extreme
       delay, WLEN earliest against the rest and the reverse, at ss and ff in both ranges: every
       bit right, no half-select flip, write and read access limits held (Recorded runs)
   * - 17
     - Sensing rows could not flag a broken sense path
     - medium
     - The offset search reports a failing figure when it ends at a bound, and rows judge it
       (sa_offset_found) and read_ok (sense_read_ok)
     - Sense bench, 30 samples at ss, 0.90 V, -40 C: 30 of 30 reads correct, no search at a
       bound, sigma 7.5 mV. sense_split_weak keeps only its floor, because with four low-range
       replica stacks (242 mV nominal) the weakest split fell to 38 mV at mean minus 3 sigma
   * - 18
     - CI would not land on a 2-core machine
     - high
     - KLU for the transient benches, hazards folded into the pattern, pattern at reltol 4e-3
     - CPU seconds of every bench and the CI wall time in the README
   * - 19
     - Starting the write at precharge release depended on PRE arriving no later than WLEN
     - high
     - The macro starts precharge release, the drivers and the assist on the first of WLEN and
       PRE
     - Column write bench with PRE skewed as in S2. In the skewed co-simulation with PRE at its
       latest, about 1 ns after WLEN at ss, row 4 was written in 460.6 ps at 0.90 V and read
       access was 2.822 ns at 1.08 V (Recorded runs)
   * - 20
     - A 300 mV cap on the split at SAE contradicts the sensing row
     - medium
     - Split set per range from the sensing need, stages named in the access budget
     - Access bench stages and split (356 mV at ss, 1.08 V, 85 C, where about 140 mV would do),
       sense_split_weak 266 mV at mean minus 3 sigma at 0.90 V
   * - 21
     - Waiting a whole period after SLEEPB before ready failed the 50 ns wake at 50 MHz
     - high
     - SLEEPB rises as soon as the request latch sees sleep_req low
     - Wake bench at 50 MHz with sleep_req falling just after a rising edge: 43.9 ns at ss,
       0.90 V and 42.3 ns at 1.08 V (row wake_first_read, 50 ns)
   * - 22
     - No CI bench woke the macro from a collapsed sleep state
     - high
     - Wake bench from the collapsed state by initial conditions
     - Wake bench at ss, 0.90 V: VDDP good 3.87 ns after SLEEPB, bitlines precharged at
       3.35 ns, HOLD released at 5.75 ns, 24.3 ns before the first WLEN
   * - 23
     - The CPU caps did not add up
     - high
     - 65 lines at an 8 ns clock, reltol 4e-3 for the pattern only
     - Pattern at tt, 1.2 V: 872 CPU s on a quiet machine (1,078 at reltol 2e-3), 860 to
       1,304 s in the CI run, over the 800 s cap. The CI run took 252 CPU minutes and 1,995 s of
       wall time, over the plan's 180 and 30 minutes (pending). CPU seconds of every bench in
       the README
   * - 24
     - Low-range read after opposite data fails with mismatch: sl and slb keep the last swing
     - high
     - sl and slb pulled to VDDP and equalized while PCHB is low
     - read_mismatch_errors, ss, 0.90 V, -40 C, 8 samples: 0 bits wrong
   * - 25
     - The model took its edges from the deck it was judged against and missed the macro's write
       by 21.5%
     - high
     - Judged against the macro's write, with the extracted column's loads in the decks
     - model_write_agreement, tt, 0.90 V: 3.4% (model 342.2 ps, macro 354.2 ps, CI)
   * - 26
     - Settled sleep leakage with Q held at 0xFFFF exceeds 500 nA
     - medium
     - Precharge PMOS 1.4/0.18, since asleep the bitlines sit near 0.3 V; PCHB pull-down strengthened
     - sleep_leakage_settled, ff, 1.32 V, 85 C: 475.0 nA at 0xFFFF, 464.4 nA at 0x0000
