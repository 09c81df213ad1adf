Design review
=============

The plan was reviewed before any circuit was drawn. Each row below is a fault
shown in the plan with a worked case, the fix that went into the plan, and the
test or run that covers it today. "Pending" means the part is not built yet;
every pending row also stands in ``signoff/pending``.

Review of the architecture
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Band and fine switched on the feedback edge before the counters took the
       new modulus, so the DCO ran N_old cycles at the new frequency and the next
       edge landed up to 2 ns off.
     - blocks relock
     - P and S are presented one feedback cycle ahead, and band and I switch on
       the load edge that starts the new modulus.
     - Pending: ``factor_switch`` and the model's relock run are not built.
   * - R2
     - A 5-step band search could keep a band a whole step too fast, leaving
       16 to 30% of targets out of the fine range, and saturation judged at
       mid-scale was wrong both ways.
     - blocks driver rows
     - 6-step search, then bands c and c+1 are counted and the nearer kept.
       Saturation is judged at the fine extremes of bands 0 and 63.
     - Pending: ``band_search`` and the driver bench are not built.
   * - R3
     - A 128-cycle count resolves only 0.78%, so cold starts from 100 LSB off
       never locked in the acquisition gear.
     - blocks driver rows, relock
     - A 512-cycle fine search follows the band search, and start-up stores band
       and I for every factor.
     - Pending: ``fine_search`` and ``startup_sequencer`` are not built.
   * - R4
     - A loop slipping cycles at 2 to 5% error gives balanced decisions and
       would read as locked.
     - blocks driver rows, relock
     - Lock needs exactly W feedback edges in two windows of W cycles.
     - Pending: ``lock_detector`` is not built.
   * - R5
     - I with 6 fractional bits truncated the tracking alpha to zero, and
       32-cycle gears overran the integrator's settling.
     - blocks relock
     - I holds 16 fractional bits, and gears last at least 64 cycles with a
       2048-cycle timeout.
     - ``tests/rtl/tb_loop_filter.sv`` checks that +1 and -1 move I by exactly
       alpha in every gear, the 64-cycle minimum and the timeout, in Icarus and
       Verilator (``make rtl-test``). The model's ramp run is pending.
   * - R6
     - With beta = 1 LSB the tracking gear limit-cycles at fref/8 and the jitter
       transfer stays at 1 up to 27 MHz.
     - blocks tracking_bandwidth
     - A first-order delta-sigma modulator dithers the fine code, and tracking
       beta is 1/8 LSB.
     - The same testbench checks that the modulator averages exactly to the
       fractional code. The jitter-transfer sweep waits for the model.
   * - R7
     - A 5-bit band bank set at typical loses N = 8 at fast, and overlap set at
       typical falls below 20% at slow.
     - blocks factors_reachable, band_overlap
     - 6-bit band bank, overlap budgeted at slow with both spreads.
     - The DCO was swept at typical with a block deck. The ``dco`` bench at
       every corner is pending.
   * - R8
     - A preset from a straight-line fine curve is 15 to 24 LSB off and the DCO
       bench's coarse steps read 0.13% slow, so the loop could not lock.
       A 20% comparison of a 20 ps step is smaller than the limit cycle.
     - blocks every loop row
     - The loop bench finds its preset on its own netlist at 1 ps steps and
       prints the error. The run starts in the third gear.
     - ``loop`` bench prints ``preset_error_lsb`` (0.003, 0.10 and 0.006 LSB
       at typical, slow and fast in CI) and locks at all three. With the preset
       moved by 8 LSB, the transistor run (``make loop-offset8``) needs about
       two CPU hours and has not been run. Its behavioural counterpart
       (``make loop-offset8-behavioural``) does not lock within its fixed gear
       lengths (one reversal in tracking). Pending, with the lock detector that
       should advance the gears. The model comparison is pending.
   * - R9
     - The ring's common-mode state is a DC solution, so a bench starting from
       initial conditions would pass a ring that never starts.
     - risks every DCO row
     - ``en`` low holds stage 1's two sides at opposite rails.
     - The DCO's block deck starts it from a supply ramp with no initial
       conditions at typical, slow, fast and slow with doubled wires, and every
       loop deck starts the same way. The row ``dco_startup`` waits for the
       ``dco`` bench.
   * - R10
     - The CPU budget left out the faults, the detector transients and the
       model, so CI exceeds its 30-minute aim.
     - costs CI time
     - The loop bench runs only what its comparison needs, and the budget states
       about 45 minutes.
     - The CI time of a whole run on 8 cores is recorded in the README. The
       closed loop runs at 1.25 ps steps so that each corner stays under 30 CPU
       minutes.

Second review of the plan
-------------------------

These cases were found by reading the plan against the specification. Each held
for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 45

   * - case
     - failing case
     - severity
     - fix and cover
   * - S1
     - Codes stored at 0.735 V go stale when the supply settles at 0.70 V. At
       2.0 GHz the fine range is only about 2.6%, so the stored band cannot
       reach the factor and a new search takes about 20 us.
     - blocks relock
     - Correct the stored bands and integrators for the drift seen at the
       active factor before each change, and add relock cases with supply and
       temperature moved after calibration. Pending with ``startup_sequencer``.
   * - S2
     - A factor midway between two bands leaves I about 30 codes from the LOL
       threshold, which a 1% supply shift uses up. LOL then starts a band search
       on the running fabric clock.
     - risks service
     - Near a rail, move to the adjacent band with a matching offset in I on a
       load edge, and raise LOL only when no band is left. Pending with
       ``lock_detector``.
   * - S3
     - The loop run could end before the loop reached its balance. A detector
       offset of -15 ps started from +20 ps would still read as locked, with
       no limit cycle behind its jitter figure.
     - hides static_phase_error, limit_cycle_jitter
     - Fixed. ``locked`` is 0 unless the decisions reversed at least three
       times in tracking before the 16 measured cycles. The count is printed as
       ``reversals_tracking`` and held by the project's own row
       ``tracking_reversals``. The first transistor run, 20 cycles in the third
       gear and 28 in tracking from 20 ps, ended 17 ps late with no reversal,
       and the check reported it as not locked. The run now starts 10 ps from
       balance, the logic shifts gear only at a reversal, and the run lasts 64
       cycles.
   * - S4
     - Lock windows bounded by the rising reference edge see the locked feedback
       edge dither across them, so good lock gives 127 or 129 counts.
     - blocks lock
     - Bound the windows and capture the count on the falling reference edge.
       Pending with ``lock_detector``.
   * - S5
     - A factor change loads I from the feedback domain within picoseconds of the
       reference edge that registers the filter, so flops can store a mixture.
     - blocks relock
     - Drive band and fine from feedback-domain holding registers and let the
       filter copy the held I on a later reference edge. Pending with
       ``factor_switch``.
   * - S6
     - The fine search runs open loop, so the loop closes with any phase up to
       2 ns, and about a third of start phases drive I into LOL at N = 8.
     - blocks driver rows
     - Release a divider reset on a reference edge as the loop closes, and test
       cold start over all phases with factors midway between bands. Pending
       with ``startup_sequencer``.
