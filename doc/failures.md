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
ff, 85 C came out at 78 mV mean minus three sigma. A wider pull-up and the 0.20 um pass gate
brought it above 90 mV in the column helper's 30-sample run.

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
