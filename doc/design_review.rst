Design review
=============

The plan was reviewed before design work by reading and arithmetic, and the findings below were
fixed in it. A second reading of the plan added cases S1 to S4. Each row names the failing case,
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
     - 0.90 ns budget, used as the co-simulation delay
     - Access bench prints the delay it used (0.95 ns at ss). The flow's per-port report is not
       built yet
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
     - WL clamps, HG forcing, assist switches, precharge forcing and the SAE hold are all
       released by HOLD, which falls only after VDDP is good plus a short delay
     - Wake bench from a discharged VDDP checks every cell (row wake_cells_lost, 0 cells lost
       at ss, 0.90 and 1.08 V)
   * - S2
     - Unbounded skew between controller outputs loses a write or fires SAE early
     - high
     - Only WLEN and PRE switch at the rising edge. WREN, ASSIST, RSTART and RSEL are levels set
       in the clock-low phase and latched by WLEN. Precharge turns off from whichever of PRE
       and WLEN comes first
     - Pattern and access benches. A skewed co-simulation is not run yet
   * - S3
     - Wake and leakage benches start with VDDP and the bitlines charged
     - high
     - Both benches start from the sleep state set by initial conditions, VDDP discharged and
       the bitlines held by the always-on precharge
     - Sleep and wake benches, which print VDDP just before wake (0.4 mV at ss, 0.90 V)
   * - S4
     - SLEEPB timing cuts off the last write or gives the first read no wake time
     - medium
     - SLEEPB falls only at a rising edge that starts no access and rises at a falling edge.
       ready and the first access follow at the next rising edge
     - Wake bench, whose first read comes at the rising edge after SLEEPB rises (10.3 ns from
       release to data at ss, 0.90 V)
