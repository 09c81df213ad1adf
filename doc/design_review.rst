Design review
=============

The plan was reviewed before any circuit was drawn, again after the first loop
landed, and once more for revision 2 of the plan. Each row below is a fault
shown with a worked case, the fix that went into the plan, and the test or run
that covers it today. No row is pending now.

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
     - ``factor_switch`` and ``tests/rtl/tb_factor_switch.sv``; the logic
       bench's case of every ordered factor change checks that the counters
       and the codes change on the same feedback edge. The model's divider
       takes its modulus at the load edge, and its relock run covers all 30
       pairs. Row ``factor_change_periods`` counts every fb period across five
       changes made while the transistor counters run against that divider.
   * - R2
     - A 5-step band search could keep a band a whole step too fast, leaving
       16 to 30% of targets out of the fine range, and saturation judged at
       mid-scale was wrong both ways.
     - blocks driver rows
     - The band search counts bands c and c+1 and keeps the nearer, and judges
       saturation at the fine extremes of the end bands.
     - ``band_search`` (7 steps now) and ``tests/rtl/tb_search.sv``; the logic
       bench's case with a band table cut below 4.0 GHz expects ``cal_error``
       for that factor and no lock. The ``driver`` bench brings the C driver
       up at N = 16 on the same cut table with each corner's parameter set and
       expects the driver to report that factor as unreachable from
       ``cal_error`` (row ``driver_saturation``), and on the full table it
       brings up and locks all six factors (row ``driver_lock``).
   * - R3
     - A 128-cycle count resolves only 0.78%, so cold starts from 100 LSB off
       never locked in the acquisition gear.
     - blocks driver rows, relock
     - A 512-cycle fine search follows the band search, and start-up stores band
       and I for every factor.
     - ``fine_search`` and ``startup_sequencer``; the logic bench's cold start
       of all six factors over start phases, with factors midway between bands.
   * - R4
     - A loop slipping cycles at 2 to 5% error gives balanced decisions and
       would read as locked.
     - blocks driver rows, relock
     - Lock needs exactly W feedback edges in two windows of W cycles.
     - ``lock_detector`` and ``tests/rtl/tb_lock_detector.sv``; the logic
       bench's stranded and forced-slip cases expect LOL within two windows and
       no lock.
   * - R5
     - I with 6 fractional bits truncated the tracking alpha to zero, and
       32-cycle gears overran the integrator's settling.
     - blocks relock
     - I holds 16 fractional bits, and gears last at least 64 cycles with a
       2048-cycle timeout.
     - ``tests/rtl/tb_loop_filter.sv`` and the logic bench check that +1 and -1
       move I by exactly alpha in every gear, in Icarus and Verilator.
   * - R6
     - With beta = 1 LSB the tracking gear limit-cycles at fref/8 and the jitter
       transfer stays at 1 up to 27 MHz.
     - blocks tracking_bandwidth
     - A first-order delta-sigma modulator dithers the fine code, and the
       tracking beta is chosen by the model.
     - The ``model`` bench's jitter-transfer run at every corner
       (``tracking_bw_mhz``).
   * - R7
     - A 5-bit band bank set at typical loses N = 8 at fast, and overlap set at
       typical falls below 20% at slow.
     - blocks factors_reachable, band_overlap
     - A band bank budgeted at slow and fast with both spreads (7 bits now).
     - The ``dco`` bench at every corner, and the whole dco bench by hand at
       the four crossings (Margins, section Crossings), where the smallest
       overlap is 21.2% at ss, 0 °C and 0.665 V.
   * - R8
     - A preset from a straight-line fine curve is 15 to 24 LSB off, so the
       loop could not lock. A 20% comparison of a 20 ps step is smaller than
       the limit cycle.
     - blocks every loop row
     - The loop bench finds its preset on its own netlist at the loop's own
       step, with the closed run held to the preset runs' trtol, and prints
       the error. The run starts in the third gear, and the comparison uses
       8-cycle running means.
     - ``loop`` bench at every corner, printing ``preset_error_lsb`` and
       ``model_error_pct``. With the preset moved by 8 LSB (``make
       loop-offset8``, run by hand at typical on commit 0eb922d and not
       repeated since the logic changed) the loop did not lock, because the
       third gear cannot hold that frequency error; the datasheet records it.
   * - R9
     - The ring's common-mode state is a DC solution, so a bench starting from
       initial conditions would pass a ring that never starts.
     - risks every DCO row
     - ``en`` low holds stage 1's two sides apart.
     - The ``dco`` bench starts the ring from a supply ramp with no initial
       conditions at every corner (``starts``), and every loop deck starts
       the same way.
   * - R10
     - The CPU budget left out the faults, the detector transients and the
       model, so CI exceeds its 30-minute aim.
     - costs CI time
     - The loop bench runs only what its comparison needs.
     - CI prints the core-minutes of ``signoff run`` against 200.

Second review of the plan
-------------------------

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
     - Before a change, ``startup_sequencer`` corrects the target's stored
       codes by the drift seen at the active factor, scaled by N_active /
       N_target. The arithmetic alone misses where the DCO's drift differs
       between bands (below, V3), and the open run of E1 measures that share.
       Covered by the model bench's relock after the drift cases (row
       ``relock_after_drift``) and the logic bench's ``drift_then_change``.
   * - S2
     - A factor midway between two bands leaves I about 30 codes from the LOL
       threshold, which a 1% supply shift uses up. LOL then starts a band search
       on the running fabric clock.
     - risks service
     - Near a rail of I, ``lock_detector`` asks for a hop to the adjacent band
       with the band-hop offset in I, and LOL is raised only when no band is
       left. The logic bench drifts the temperature across its whole range and
       expects hops and no LOL.
   * - S3
     - The loop run could end before the loop reached its balance, and a
       noiseless run would then report a jitter with no limit cycle behind it.
     - hides static_phase_error, limit_cycle_jitter
     - ``locked`` is 0 unless the decisions reversed at least three times in
       tracking before the 16 measured cycles, printed as
       ``reversals_tracking`` and held by the project row
       ``tracking_reversals``.
   * - S4
     - Lock windows bounded by the rising reference edge see the locked feedback
       edge dither across them, so good lock gives 127 or 129 counts.
     - blocks lock
     - ``lock_detector`` bounds its windows and captures its counts on the
       falling reference edge. The logic bench dithers fb by 2 ps across the
       rising edge and expects no miscount.
   * - S5
     - A factor change loads I from the feedback domain within picoseconds of the
       reference edge that registers the filter, so flops can store a mixture.
     - blocks relock
     - ``factor_switch`` drives band and fine from feedback-domain holding
       registers, and the filter copies the held I on a later reference edge,
       flagged on the falling edge. ``tests/rtl/tb_factor_switch.sv`` and the
       logic bench's factor changes cover it.
   * - S6
     - The fine search runs open loop, so the loop closes with any phase up to
       2 ns, and about a third of start phases drive I into LOL at N = 8.
     - blocks driver rows
     - The DCO's start and the divider's reset are released on one reference
       edge as the loop closes. The logic bench's cold starts run over start
       phases with factors midway between bands, and the ``divider`` bench
       shows the first feedback edge exactly N DCO cycles after the release.

Review of the first loop and of revision 2
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 45

   * - case
     - failing case
     - severity
     - fix and cover
   * - L1
     - The 6-bit bank's band 0 topped out at 4.11 GHz at slow and band 63
       bottomed out at 2.37 GHz at fast, because the ideal band capacitors add
       their 20% spread to the devices'.
     - blocks factors_reachable
     - A 7-bit bank and a faster, stronger ring. The ``dco`` bench reaches all
       six factors at every corner.
   * - L2
     - The first cut's tracking step of 0.09 ps a reference cycle is below a
       0.3 mW ring's random walk of 0.6 to 1 ps, so tracking would be
       slew-limited and wander by several picoseconds.
     - risks random_jitter
     - The ring now draws about 2 mW, and the model chooses the tracking beta
       and alpha against the measured walk. The ``model`` bench prints
       ``dco_walk_ps``, ``tracking_step_ps`` and the random jitter by source.
   * - L3
     - The transistor loop's gears came from bench sources, not from the logic.
     - hides gear sequencing
     - The whole ``pll_ctrl`` runs in d_cosim. The bench writes CODES, GAINS
       and CTRL over the register bus, and the logic starts the DCO, releases
       the divider and moves the gears itself.
   * - L4
     - The loop started 10 ps from balance, so 20% of the step was close to the
       limit cycle and the comparison with the model meant little.
     - weakens model_agreement
     - The loop bench starts 22 ps from balance, set by a phase step of the
       reference, and prints ``initial_phase_error_ps``.
   * - L5
     - No device carried junction areas.
     - specification item
     - Every device carries ``aseo``, ``adeo``, ``pseo`` and ``pdeo`` from its
       fin count, held by a netlist-rule test in ``tests/test_circuits.py``.
   * - L6
     - The DCO sweep deck's operating point failed at ss, 0.665 V and 0 °C.
     - risks the crossings
     - Every transient starts from a supply ramp with ``uic``. ``make
       crossings`` ran every block's short bench at the four crossings, and the
       dco bench went through at ss, 0 °C and 0.665 V.
   * - L7
     - With every bench, stretch rows and faults, CI would pass 120 minutes on
       a 2-core machine.
     - risks every landing
     - The whole closed run on transistors took 42 to 46 CPU minutes a corner,
       so under signoff the loop bench runs the specification's two-run form,
       and the whole run is ``make lock``. CI prints the core-minutes of
       ``signoff run`` and fails over 200 unless the miss is listed as pending.
   * - V1
     - With a 0.5 fF band unit, the off switches' series parasitics made the
       63 to 64 carry 2.3 mean steps, so bands left a gap there.
     - blocks band_overlap
     - Each band bit is trimmed for its real step, and the ``dco`` bench judges
       the overlap at every band-bit carry (``carry_overlap_min_pct``).
   * - V2
     - If preset mode waited for the lock detector, the closed run would cost
       about 88 CPU minutes a corner.
     - blocks the CI budget
     - In preset mode the gears advance after the length in GAINS, and the
       closed run lasts 71 reference cycles, register writes included.
   * - V3
     - A fine gain measured by the 512-cycle search is off by up to 26%, so a
       drift carried from N = 16 to N = 8 lands 2.2% off.
     - blocks relock after drift
     - No measured gain, the drift in LSB scales by N_active / N_target. The
       model and the logic bench show that this holds only while every band
       drifts by the same share. On our DCO, 0.735 V with 105 °C moves the
       4 GHz band by -0.6% and the 2 GHz band by +0.9%, so the 16 to 8 change
       after that drift starts about 150 LSB off. The wider gear 0 of C16
       below pulls that in, and the ``model`` bench's relock covers it.
   * - V4
     - A band hop needs I to move by one band step, which the band search
       resolves only to 47 LSB, so a hop in tracking raised LOL.
     - blocks S2
     - At calibration the first factor is locked in band c and in c + 1, and
       the difference of the settled I is stored as the band-hop offset and
       refined after each hop. The logic bench's temperature drift covers it.
   * - V5
     - Holding alpha at zero until the first reversal fails for N = 8 to 12.
     - risks cold start
     - The counters have a reset, and the divider and the DCO's start are
       released on one reference edge when the loop closes, with alpha on. The
       ``divider`` bench checks the first edge after the release, and the logic
       bench's cold starts cover the closing.

Review of the calibrated loop, and of revision 3
------------------------------------------------

The calibrated loop was read at its landing with a clean-clone CI run, runs of
the DCO's ends at the crossings and short model runs on the committed parameter
sets, and the fixes became revision 3 of the plan, which one more reader then
worked through by arithmetic (D1 to D5).

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 45

   * - case
     - failing case
     - severity
     - fix and cover
   * - C1
     - Under signoff the spine's DJ came from the ten-cycle run in lock, which
       started 4 ps late and never reversed, so it measured the correction ramp
       (2.18 ps at typical) and not a limit cycle (1.01 ps in the whole run).
     - limit_cycle_jitter on the wrong run
     - The run on transistors starts from a phase step in the third gear,
       reaches tracking by its gear length and takes DJ and the static phase
       error from the cycles after its third reversal there. The ``loop``
       bench at every corner prints the reversals (row
       ``tracking_reversals``).
   * - C2
     - The model agreement compared the model with the settling run, whose
       DCO and divider are the same straight line the model is given.
     - model_agreement not against transistors
     - The agreement comes from the run on transistors against the model run
       from the same start, with the period against code fitted to that run's
       own cycles and its own gear change. ``loop`` bench.
   * - C3
     - The settling run's feedback reached the detector from an ideal source,
       and the static phase error came from it.
     - ideal source between blocks
     - The settling run's fb reaches the detector through the program
       counter's output stage on transistors, and the static phase error comes
       from the run on transistors. ``loop`` bench.
   * - C4
     - The DCO's white FM sat at the ideal ring's bound, because the ring's
       rails were never kicked and a share of the header and footer was
       counted eight times as independent.
     - random_jitter optimistic
     - Both rails are kicked for their own ISF and held in ``.noise``; a ring
       device counts once a node, a shared one once. The ``model`` bench fails
       a white FM below 14.66 kT/P, which it now clears by 0.1 to 0.4 dB, not
       the 3 to 6 dB expected (see the design-failure notes).
   * - C5
     - Doubling the walk per cycle and the spectrum's density in a copy left
       the model's tests passing.
     - tests too loose
     - Known-answer tests of the spectrum's level and the walk with a
       relative tolerance only (``tests/test_model_levels.py``); each failed
       in a scratch copy with that figure doubled.
   * - C6
     - A band hop in lock stayed in tracking and landed 3 to 10 LSB off, which
       tracking cannot pull in, and the logic bench hid it with other gains.
     - breaks band hops in service
     - A hop restarts in gear 1 (or stays in gear 0). ``logic_top`` runs the
       reset values of GAINS, and the logic bench hops in tracking with the
       true offset and with another factor's.
   * - C7
     - The factor switch handed control back on the locked feedback edge,
       moving the multiplexer's select together with its data.
     - glitch on a factor change
     - ``factor_switch`` releases one reference edge after the filter copies
       the held codes. Covered by ``tests/rtl/tb_factor_switch.sv``.
   * - C8
     - A change cut short by a disable or a time-out completed at the next
       start with the old factor's codes.
     - wrong factor after a restart
     - The switch is cleared while the divider is held. Covered by
       ``tb_factor_switch`` and the logic bench's disable in mid-switch.
   * - C9
     - The model's balance lacked the reversal rule, its default band-hop
       offset differed from the RTL's, and its hops kept their gear.
     - model does not mirror the RTL
     - Both now hold the same rules. ``tests/test_model_mirror.py`` runs two
       scenarios through the model and the RTL and compares gear, band and I at
       every reference edge.
   * - C10
     - At 271 %/V of pushing the tracking gear slipped cycles on a 0.3 mV
       supply step in the model.
     - loop loses lock on a real supply
     - The filter steps up a gear after 16 one-sided decisions. The ``model``
       bench prints ``supply_step_mv``, held by the project row
       ``supply_step``, and the logic bench's ``supply_step`` steps the
       plant's supply by ±3 mV in lock with each corner's parameter set and
       fails on a slip or LOL. Every step held in the logic bench run of
       2026-12-23 on commit 823c31f (RTL around the model), but with phase
       peaks of 1.20 to 1.55 ns, so the step has no margin (E4).
   * - C11
     - While disabled, the hold devices fought stage 1's main inverters and
       the DCO drew 3.8 mW against 2.1 mW running.
     - power while disabled
     - Header and footer off while ``en`` is low. The ring is still fed
       through stage 1's cross-coupled pair, so a held DCO draws about half of
       its running power; the ``dco`` bench prints ``held_power_mw``.
   * - C12
     - The DCO bench raised ``en`` before the held state was set, so its
       start-up figure was power-up settling.
     - dco_startup figure wrong
     - The start-up runs raise ``en`` 2.6 ns after the ramp and count a start
       only if a1 and b1 were 70% of the supply apart at the enable.
   * - C13
     - The detector's noise deck held its inputs through 1 ohm, so the buffers
       that set the sampling instant added nothing.
     - random_jitter optimistic
     - ``.noise`` across each buffer's edge over its slope, added in power to
       the sampler's. The edges add about as much as the sampler.
   * - C14
     - The model bench found the detector's offset on a 1.5 ps grid.
     - model parameter coarse
     - Bisected to 0.08 ps with the detector bench's bisection, and fb
       driven through the program counter's last two stages as in that
       bench.
   * - C15
     - A recalibration written while the sequencer was busy was lost.
     - register write lost
     - It is held pending, shown in STATUS, and cleared by a disable. Covered
       by the logic bench.
   * - C16
     - After the drift cases the corrected codes landed up to 148 LSB off,
       beyond gear 0's pull-in of about 60 LSB.
     - blocks relock
     - Gear 0 is (32, 2) LSB from the model's relock sweep, where it and
       every neighbour relock every lane within 2 us. The ``model`` bench's
       relock and the logic bench's ``drift_then_change``.
   * - C17
     - The clean-clone runs took 160 to 180 of the 200 core-minutes before the
       flow, the driver and the faults.
     - risks every landing
     - The settling run runs with the reset gear length, goes on to another
       method only when it stalls, and the closed runs take their register
       writes on a faster reference. The CPU table of the verification notes
       comes from a clean-clone run, and CI prints the total.
   * - D1
     - At slow a first factor's code often lies where no neighbouring band
       reaches it, so the band-hop offset could not be measured there.
     - risks cold start and hops
     - The sequencer tries each factor in turn and keeps the default until a
       hop in tracking refines it. The logic bench's cold start with every
       factor at a band centre.
   * - D2
     - A hop during a gear-0 pull-in restarted in gear 1 and slipped, and its
       refinement moved the offset far off.
     - blocks relock after drift
     - A hop restarts in the faster of gear 1 and its present gear, the run
       count carries across, and only hops in tracking refine the offset.
       The logic bench's hop during a pull-in, and the model's relock.
   * - D3
     - Gear 0's runs of three decisions made one advance in three step back up.
     - risks relock
     - After an advance the step-up is armed by a reversal from the gear's
       third update on, and a run of 64 (128 in gear 1) steps up a gear
       that never reverses. ``tests/rtl/tb_loop_filter.sv`` and the model's
       tests.
   * - D4
     - Nothing measured the feedback pulse's width, which sets the detector's
       capture range.
     - risks supply_step and relock
     - The ``divider`` bench prints fb's high and low times at every factor,
       and the model's capture range takes fb's high share from the program
       counter's counts (rows ``fb_half_share`` and ``fb_share_model``). N = 10
       came out at 39.7%, so the program counter now holds fb half a clock
       longer for odd P.
   * - D5
     - The CPU table summed to 192 of 200 core-minutes before the flow, the
       driver, the logic bench and the faults.
     - blocks landing on 2 cores
     - Costed from the clean-clone run in the CPU table of the verification
       notes, with the cuts of C17.

Review of the gears, the DCO's noise and the loop figures
---------------------------------------------------------

The loop after revision 3 was read with its clean-clone sign-off repeated and
with model runs that no bench made, the relock on the whole band table with the
corner's own noise among them. One more reader then worked revision 4 through
by arithmetic (the F rows).

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 45

   * - case
     - failing case
     - severity
     - fix and cover
   * - E1
     - On the whole band table at fast the change from 16 to 8 after 0.735 V
       and 105 °C landed about 210 LSB from the target's true code and took
       2.43 us, because the hops at the active factor were counted at the
       band-hop offset refined during the drift (43.6 LSB) while the target's
       codes were stored in calibration LSB (71.3 LSB a band). The bench's
       band slice interpolated the bands it did not measure and read 988 ns.
     - relock missed at fast while the row read met
     - The drift is counted and normalised at the band step measured at
       calibration, and a coarse correction is measured at the landed code by
       an open run timed to the first slip, then closed in gear 0. The model
       bench's relock (rows ``relock``, ``relock_after_drift``,
       ``relock_landing``), ``make model-relock`` on the whole table at every
       corner, the mirror test's case of that change on the fast set and the
       logic bench's case of it.
   * - E2
     - Relock ran without noise. With the corner's noise on the whole table
       the worst was 1.75 to 2.47 us.
     - relock optimistic
     - The bench runs relock with the corner's noise at seeds 1, 2 and 3 and
       takes the worst, with the noiseless figure printed beside it
       (``relock_noiseless_max_ns``). The noisy runs showed tracking entered
       unarmed drifting past 10 ps, so tracking is now armed as soon as it is
       entered. Row ``relock_failing_lanes`` must read 0.
   * - E3
     - The sequencer raised LOL on a gear time-out in service. A slope of
       30 mV/ms held for 100 us at 4.0 GHz kept the loop in gear 2 or 1 and
       timed out without a miscounted window at typical and fast.
     - false LOL under ordinary supply movement
     - In service a time-out raises LOL only before the loop has locked, and
       lock drops at the first inexact window. It still fails a calibration
       step or a relock. Row ``supply_slope`` (at least 100 mV/ms), logic
       bench ``droop_in_lock`` (10 mV over 10 us, recovered over 100 us at
       4.0 GHz, no LOL and no slip), and ``stuck_detector``, ``stopped_dco``
       and ``fine_code_pinned_in_band_0``, which still raise LOL.
       ``tb_sequencer`` and the model's tests of LOL before and after lock.
   * - E4
     - The ring pushes about 250 %/V, so the 3 mV step is the most the loop
       holds, tracking follows only about 8 mV/ms, and 100 uV rms of supply
       noise raises the random jitter at slow from 0.80 to 2.67 ps.
     - supply sensitivity limits every supply row
     - Kept as it stands until the specification is built, then a supply
       compensated or regulated ring. Row ``supply_step`` (at least 3 mV) and
       the datasheet's supply requirement.
   * - E5
     - The DCO's white FM lands 0.1 to 0.4 dB above the ideal ring's bound,
       which takes long-channel channel noise (gamma = 2/3), while the kit's
       nmos_rvt gives a gamma near 1.
     - phase noise possibly optimistic by 1.5 to 3 dB
     - The model bench prints ``nmos_channel_gamma`` from one ``.noise`` run
       of a single device (0.96 to 1.04 over the corners), and the model's
       notes and the datasheet call the phase noise an estimate with that
       caveat. The random jitter keeps about six times its margin.
   * - E6
     - The whole closed run on transistors stopped at fast on a time step too
       small at 245 ns, and ``make lock`` ran on into its plot script.
     - main job fails at one corner
     - A stalled whole run is repeated with trap at the next step (2.2 then
       2.0 ps), preset search included, because gear moved the ring 15 LSB
       from the preset and that run did not lock. ``make lock`` runs the bench
       under ``pipefail``. ``make lock`` at typical, slow and fast, recorded in
       the README and the datasheet.
   * - F1
     - A count of feedback edges over a fixed window at every change would
       open the loop, miscount the windows and raise LOL, and put 0.5 us at the
       calibration's own conditions out of reach.
     - relock and a false LOL
     - Only a correction over 2 LSB, or one that moves bands, opens the loop.
       The open run holds LOL and the windows, ends at the first slip or after
       80 cycles, and closes on a reference edge. Row
       ``relock_same_conditions`` (at most 500 ns) and the logic bench's
       change after drift.
   * - F2
     - A band step learned at calibration says nothing of how the target's
       bands drift, and the model took the drift of every band from a line
       through two measured bands.
     - relock after drift
     - The arithmetic uses one set of units, and the bands' unequal drift is
       left to the open run, which measures it. The model bench measures each
       factor's band and its neighbours at every drift case
       (``relock_unmeasured_lanes``).
   * - F3
     - "Within one band" is wider than gear 0 pulls in without a slip.
     - acceptance rule too loose
     - The bench measures gear 0's slip-free pull-in at each factor with the
       corner's noise (``gear0_pull_in_lsb_nN``) and prints the worst landing
       beside it (``relock_landing_lsb_nN``). Row ``relock_landing`` holds
       every landing within two thirds of the pull-in.
   * - F4
     - Gear 2 can neither follow nor advance between about 17 and 69 mV/ms,
       and above that it cannot follow at all, so a factor change or a
       recalibration during a slope timed out.
     - false LOL and false cal_error under a droop
     - A loop that has gone 1024 updates without a new gear (``FOLLOW``), with
       exact windows and at least 8 reversals in 64 decisions, advances without
       balance and is locked in any gear but 0. Without a slope no advance
       waits that long, so relock, supply step and random jitter did not
       move. Logic bench ``change_during_slope`` (16 to 8 and back at
       100 mV/ms) and ``recalibration_during_slope``, ``tb_loop_filter``,
       ``tb_lock_detector`` and the model's test of a change during a steep
       slope.
   * - F5
     - Measuring the bands that relock visits would cost about 15 CPU minutes
       a corner in the bench's slice form.
     - CI budget
     - The bench measures only each factor's drifted band and its neighbours,
       in staircases at the three fine codes, fails a lane that reaches any
       other band, and keeps the whole table as ``make model-params``. CPU in
       the verification notes and the README.

Review of the regulated rail and the port clock
-----------------------------------------------

The plan's revision for the DCO's own rail and the port clock was worked
through by arithmetic on the committed netlists, with one run of the DCO cell
with only its stage devices moved to slvt on a lowered rail. The regulator now
stands as a block with its own bench, while the DCO on its rail, the pushing
row and the port clock are still open (see the pending list).

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 45

   * - case
     - failing case
     - severity
     - fix and cover
   * - G1
     - The fine loads are MOS capacitors on their code lines. With the line
       drivers left on the raw supply, a line's level moves each load's
       capacitance by about 2.2/V of itself, which at the 4.0 GHz code pushes
       the frequency by about 12 %/V past any regulator. A ratio measured at
       the rail cannot see it.
     - blocks the pushing row
     - Every device inside the DCO cell sits on its rail pin, the code and
       enable drivers included, and the regulator is judged by the DCO's
       pushing from the ``vdd`` pin on the running ring. Pending: the DCO on
       the rail and the pushing row are not built yet.
   * - G2
     - The reference is k times the supply behind a 1 ms filter, so it does
       not come down with a fast step. With k = 0.85 a ramp from 0.735 to
       0.665 V leaves the pass device 40 mV, in deep triode where the supply
       reaches the ring directly.
     - blocks the whole-range ramp
     - k = 0.76, so the pass device keeps 100 mV at 0.665 V just after a step
       from 0.735 V. Row ``rail_headroom`` (at least 100 mV after a 100 ps step
       across the whole range, stand-in load). Pending: the ramp on
       transistors with the running ring as load, and the model's ramp
       through the regulator.
   * - G3
     - A landing after drift can run about 1.4% fast for a while, so a port
       ceiling just above f_N/M would be crossed at every factor change.
     - blocks the port clock's ceiling
     - Pending with the port clock: the driver picks M for the loop's worst
       over-frequency, which the model prints.
   * - G4
     - Supply noise adds about 2.55 ps at slow per 100 uV rms on the ring as
       it stands, so 1 mV rms at the pin needs about -36 dB to meet a 1 ps
       row, and the regulator's own noise adds to it.
     - sets the rejection and noise targets
     - Targets of -30 dB (7.5 %/V) on the pushing from the pin, a jitter row
       with 1 mV rms of supply noise, and the ring's own power kept on the
       lower rail. The regulator bench prints its output noise at 1 and
       10 MHz. Pending: the pushing row and the jitter through the regulator.
   * - G5
     - A ring has no operating point like its running load, so ``.ac`` and
       ``.noise`` with the ring as load read wrong or fail, and one 10 kHz
       tone on the running ring costs hours.
     - blocks the pushing row and the CPU budget
     - The regulator's own bench uses a stand-in load (a resistor to a stall
       voltage at the ring's current), and costs about 5 CPU seconds a
       corner. The pushing row is planned as a short step and a few tones on
       the running ring, with the regulator's ``.ac`` below a few MHz. Pending
       with the pushing row.
