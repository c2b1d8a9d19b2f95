Design review
=============

The plan was reviewed before design by reading and hand arithmetic, and a second
set of cases came later from another reading of the plan. Each finding below is
kept with its failing case, its severity, the fix and the run that covers it.
"Open" means the covering run does not exist yet and the item stands in
``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Stacked PMOS diodes for VBP and VBPC need 2.3 to 2.6 V at ss, -40 C
       against a 1.62 V rail, so the load current collapses.
     - serious
     - Wide-swing cascodes with VBNC and VBPC from their own branches, M3 and
       its boost copies in pfet_01v8_lvt.
     - rneg and startup benches at ss_cold, 1.62 V (operating point printed).
   * - 2
     - The slicer toggles at its 1 mV offset, so a count of 1024 edges can
       release the clock on a 3 mV sine at 38% duty.
     - serious
     - The count advances only while the swing qualifier QUAL shows 20 to
       40 mV.
     - slicer block bench (QUAL threshold), osc duty row at every corner,
       logic bench drops QUAL mid-count.
   * - 3
     - An asynchronous PD cuts the last CLK_OUT pulse for half of all
       power-downs.
     - serious
     - PD sampled by two flops on SCLK's falling edge before it clears the
       enable and READY. PD_A follows PD at once only when the clock was never
       released, and within 2 us when SCLK has stopped.
     - logic bench, PD's rising edge stepped across one SCLK period.
   * - 4
     - The slicer's input node follows VDD, and ripple current into XIN reaches
       VSSA multiplied by C2/C3, about 18.6 uA/V against 10 uA/V.
     - serious
     - Starved push-pull slicer on a VBP-fed rail bypassed to VSS.
     - gsup bench with the real slicer as the XIN load, every corner.
   * - 5
     - The bench reference's 1 pF to VDD puts about 300 uA/V into VSSA through
       the mirrors.
     - serious
     - VBN low-pass with a corner at or below 1.5 kHz inside xo_bias.
     - gsup bench with the reference returned to VDD through 10 Mohm and 1 pF.
   * - 6
     - The period budget left out the buffers' supply sensitivity and an XIN
       swing that was never set.
     - serious
     - Starved slicer removes the trip term, the cell term is budgeted, and
       the ripple bench prints the XIN swing.
     - ripple bench (period_mod row and xin_amp_v) at every corner.
   * - 7
     - A self-biased slicer centres on its output's mean once it clips, giving
       46.5 to 47.7% duty before any buffer skew.
     - minor
     - Input biased from a shorted replica on the same rail.
     - osc bench duty at every corner.
   * - 8
     - ss_hot negative resistance and wake-up were computed at typical
       capacitance.
     - minor
     - M1 floor of 2.7 mS and amplifier plus boost floor of 10 mS at slow
       capacitance.
     - rneg and rneg_mismatch rows at ss_hot. The wake row is open until the
       model exists.
   * - 9
     - Power-up with PD low leaves the flops random and can release an
       unqualified clock.
     - minor
     - PD must be high while VDD ramps. The reset test starts from power-up
       with PD high.
     - Icarus reset test, RTL and gate level (logic_reset row).
   * - 10
     - Reading the stability ratio at XOUT counts the self-bias loop's slow
       recovery as ringing.
     - minor
     - The stab bench keeps C0 and reads the ratio at XIN.
     - stab bench at every corner.
   * - 11
     - The whole-macro run may exceed its CPU budget.
     - minor
     - The counter runs in Icarus through d_cosim, and the osc deck stops
       7.5 us after READY (case 9 of the signed-off cut's review).
     - CPU times of every bench and of the clean-clone run in the design notes.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A swing detector built as an inverter with an offset trip gives a pulse
       each cycle, while the qualifier clears its count whenever QUAL drops.
     - serious
     - QUAL is a level. A missing-pulse detector in the slicer holds it
       across SCLK periods while the swing stays above the threshold, and
       drops it within 2 us after the swing is lost.
     - Own rows qual_threshold, qual_level and qual_drop on the slicer bench
       at every corner. The logic bench drives QUAL as a level.
   * - 2
     - Without C0 in the gsup bench, C3 falls to about 0.2 pF and the bench
       reads about 30% low, so a 12 uA/V core passes.
     - serious
     - The gsup bench carries C0 and the pad and board capacitances, as the
       rneg bench does. A scratch copy of the bench without C0 read higher,
       not lower, on this core (schematic, ``signoff sim`` on 2026-12-25:
       8.08 against 5.45 uA/V at tt, 6.52 against 6.29 uA/V at ss_hot), so the case's direction does not hold here, but
       the bench keeps the real crystal's C0.
     - gsup bench at every corner.

Second half of the plan
-----------------------

These cases came from a reading of the revised plan (skew corner, slicer level
shift, osc evidence, layout, model and clock loss) against the first cut's
netlists. The numbering follows the plan's review table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - With the crystal opened after release at tt, SCLK rested high for
       2.5 us after QUAL fell. The gate's latch opens only while SCLK is low,
       so CLK_OUT can stay high until the next PD.
     - serious
     - An analog missing-edge timer forces CLK_OUT low once SCLK has stopped
       for about 0.5 us, so a stuck phase is stretched, never shortened.
     - Logic bench: SCLK stopped high and low with PD low, at time-outs of
       250 ns and 1 us, CLK_OUT ends low one time-out after the last edge with
       no short pulse. Own rows stop_timeout and stop_forces_low on the
       edge_timer bench at every corner. ``make loss`` at tt (crystal opened
       in a low and in a high SCLK phase): CLK_OUT ends low, READY falls,
       PD_A rises. With the present slicer SCLK rests low by itself within
       about 0.4 us, so the whole-macro run does not show the timer ending a
       stuck high phase; the timer bench and the logic bench do.
   * - 13
     - A cracked crystal drops QUAL while SCLK still toggles for about 100 us.
       An enable cleared at a random phase then lands inside the gate's setup
       window about once in a thousand losses and cuts a runt.
     - serious
     - The QUAL drop is sampled on SCLK's falling edge through the same two
       flops as PD. Only the stopped-SCLK timer acts at once.
     - Logic bench: QUAL dropped at 32 positions over one SCLK period while
       SCLK runs. PD_A follows after exactly two falling edges and every
       CLK_OUT pulse is whole, and a check flags any enable change within
       5 ns before a rising SCLK edge. A dip spanning one falling edge is
       ignored.
   * - 14
     - Release comes at about 3 to 4.7 times the QUAL threshold. With a 4 mV
       slicer offset sigma a 2.75-sigma offset gives 44.5% duty at a 64 mV
       release swing.
     - serious
     - The slicer's 3-sigma offset stays below 1/8 of the release swing, and
       the osc bench reads duty from the first released cycle.
     - Own row duty_release (slicer_match, SCLK duty at 60 mV, 20 mismatch
       samples at every corner) and the osc bench's duty over the first 16
       released cycles.
   * - 15
     - VDD-plated bypasses over the VBN filter resistor couple about 25 fF
       into VBN at 1 MHz, about 10.4 uA/V at ss_hot, and Magic extracts no
       coupling to a resistor body, so the extracted gsup would still read
       low.
     - serious
     - The filter resistor lies only under the filter's own MIM, whose bottom
       plate is VSS. The VBP and VBPC bypasses sit over the PMOS n-well.
     - The layout script places the resistor under the filter MIM only, and
       gsup runs on the extracted core at every corner. The netlist that
       ``make pex`` extracted on 2026-12-25 holds 0.9 fF from VDD to VBN.
   * - 16
     - A clock loss that restarts leaves the boost on with a dead crystal
       (about 1.1 mA with PD low), and a 700 ohm crystal at ss_hot cycles
       between release and loss about every 160 us.
     - minor
     - A clock loss latches READY low, CLK_OUT low, PD_A high and the boost
       off until the next PD pulse.
     - Logic bench on the stand-in and on the model: after a loss PD_A,
       READY, BOOST and CLK_OUT hold for 5 us with PD low, and only a PD
       pulse restarts. ``make loss`` at tt: BOOST near 0 V, PD_A 1.8 V, the
       macro's current falls from 322 uA to about 1 uA.
   * - 17
     - The model needs the slicer offset and QUAL's rise and drop times,
       which the wake bench's listed block runs did not produce.
     - minor
     - The wake bench's block runs give them: the slicer_match deck now also
       prints the slicer's delay and QUAL's rise time beside its offset and
       drop time.
     - wake bench at every corner (wake_ms 0.615 to 0.658 ms in the
       clean-clone ``.ci/run`` of 2026-12-25 at commit 97b5927, on the model)
       and the model check.

Plan beyond the specification
-----------------------------

These cases came from a reading of the plan's next part (the drawn macro, the
EXT and DRIVE modes, amplitude regulation) against the built netlists and the
design notes. Cases 18 to 21 and 23 belong to the modes and the amplitude loop,
which are not built yet, and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - EXT with a 1 MHz clock at ss_cold: each phase lasts 0.5 us and the
       missing-edge timer fires after 0.40 us, so a clock loss latches after
       release; at 32 MHz a 1.65 ns edge skew is a 5.3% duty error.
     - serious
     - EXT accepts 8 to 32 MHz, and the slicer's skew must shrink.
     - Not built yet: EXT rows for duty at 8 and 32 MHz under mismatch and the
       release, at every corner.
   * - 19
     - DRIVE 3 with two boost copies draws about 820 uA at tt, gsup reaches
       about 21 uA/V through VBP, and with C0 = 7 pF at ff_hot the boost sits
       above the Pierce optimum (Rneg about 321 ohm, wake about 2.3 ms).
     - serious
     - Added transconductance on its own gate line, and the boost set per
       DRIVE below the optimum for its crystal.
     - Not built yet: rows per DRIVE setting at every corner with that
       setting's crystal.
   * - 20
     - A 40 ns PD pulse after release with EXT written high reloads the mode
       under a running clock, and a DRIVE change from 01 to 10 at PD's fall
       can be read as 00.
     - serious
     - Mode latches open only while PD is high and CLK_OUT is not released,
       with a setup and hold time to PD's fall.
     - Not built yet: logic bench cases for a short PD pulse and a DRIVE
       change at PD's fall.
   * - 21
     - An amplitude loop acting on VBP moves the slicer's rail, QUAL's offset,
       recharge and blanking, and the timer about fivefold.
     - serious
     - The loop acts on the load's own gate line from its own diode; the
       reference comes from the IREF side.
     - Not built yet: gsup at the settled loop point, ripple with the loop
       filter precharged, QUAL and timer rows with the loop settled.
   * - 22
     - VBP guarded by VSS lines: each fF from VBP to ground costs about
       0.06 uA/V of gsup, and wire estimates lumped to ground would hide it.
     - serious
     - VBP runs between VDD guard lines over a VDD plate on metal1 in the
       analog part, XIN and XOUT cross the supply ring only under VSS metal,
       and the benches take the drawn wiring between the leaves with every
       coupling on its own net.
     - gsup on the leaves with the drawn wiring at every corner (row gsup),
       gsup on the whole extracted analog part at every corner (row
       macro_gsup, 8.17 uA/V at ss_cold in the clean-clone run at commit
       e5df63a), and ripple on the whole part at ss_cold with
       ``benches/macro_long.toml`` (0.676 ns; design notes, drawn macro).
   * - 23
     - A TCXO's clipped-sine output, rated for 10 kohm and 10 pF, cannot drive
       the crystal pin's 18 pF at 16 MHz.
     - serious
     - In EXT the XIN load MIM is switched out, leaving at most 10 pF.
     - Not built yet: EXT rows with a 10 kohm source and XIN's input
       capacitance.

Review of the first cut
-----------------------

These cases came from the project's own benches run with ``signoff sim`` on the
landed first cut, at the new fs_hot corner and under mismatch.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At fs_hot the slicer gave 27.9 to 28.1% duty at a 0.5 V swing and stuck
       high at 50 mV. The slow LVT PMOS of the third rail-domain stage could
       not hold its node against the level-shift latch, which switched one edge
       about 14 ns late. The whole macro gave 33% duty and 2.54 ns of period
       modulation there.
     - serious
     - Mirror level shift with matched tails and LVT switches at L = 0.5, and
       a fourth rail-domain stage.
     - Own rows sclk_duty_big and sclk_duty_small on the slicer bench, and
       the osc and ripple benches, at every corner including fs_hot. The slicer
       bench at the sf and fs crossings (design notes, crossings).
   * - 2
     - The QUAL threshold left 20 to 40 mV under mismatch (15.4 to 27.1 mV
       over 10 samples at ff, 1.98 V, -40 C).
     - serious
     - The offset source is built from the VBP diode's unit, four in series,
       which took the sigma from 3.6 to 2.0 mV.
     - Own rows qual_threshold, qual_level and qual_drop with 20 mismatch
       samples at every corner.
   * - 3
     - The osc bench could not tell a working amplifier from a dead one,
       because the crystal started at full swing and rings for about 1 ms.
     - serious
     - ``released`` needs the XIN swing to double between self-bias and the
       end. The crystal starts at an eighth of full swing (a twentieth before
       the run was shortened). Duty is read over the first 16 released cycles
       and the later ones.
     - osc bench at every corner. Scratch copies with M1 and M1B off read
       released = 0 at tt and ff_hot with the eighth.
   * - 4
     - CLK_OUT carried a 0.3 ns runt 34 us before READY at tt, from a clock
       gate latch that flipped within one time step.
     - serious
     - The clock gate, the buffers and the qualifier's cells run from their
       extracted layout, and ``released`` reads 0
       on any CLK_OUT pulse before READY or any phase shorter than 45% of the
       period.
     - osc bench at every corner. The cause of a similar pulse seen at ff_hot
       with the first-cut slicer was not found (design notes).
   * - 5
     - With a 4 mV slicer offset sigma, release at about 85 mV gave 46.7 to
       51.4% duty over 10 samples at ff, 1.98 V, -40 C, and a 3-sigma offset
       would cost about 4.5%.
     - serious
     - Larger input stages and a replica-sized second stage bring the offset
       sigma to about 1.5 mV.
     - Own row duty_release with 20 mismatch samples at every corner.

Review of the signed-off cut
----------------------------

These cases came from a reading of the signed-off macro, its benches and its
design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 6
     - The missing-edge timer's schematic was written by a script, which the
       field's practice rules out for schematics.
     - minor
     - The script is removed and ``xschem/xo_edge_timer.sch`` is kept by hand
       with its size comments.
     - Reading the repository: no script writes a schematic.
   * - 7
     - The nominal CLK_OUT duty read 47.4 to 49.0% over the corners and 46.9%
       with mismatch at 60 mV, so mismatch had only 1.9% of the 45% limit left.
     - minor
     - The systematic part is the third rail-domain stage's late rise. Sized
       on the schematic it centred CLK_OUT at 49.3 to 50.8%, but on the drawn
       slicer those sizes made the idle slicer toggle at ff_hot, and the
       slicer's wiring moved the duty by 2 to 3%. The drawn slicer's sizes now
       give 48.05 to 51.16% from 76 to 480 mV at every corner (design notes,
       drawn macro). The 49 to 51% aim stays in ``signoff/pending``.
     - ``make duty-clk`` at every corner; the rows duty, duty_release,
       sclk_duty_big and sclk_duty_small in the sign-off run.
   * - 8
     - Every rneg mismatch sample read 23 to 48 ohm below the nominal run at
       tt and 4 to 23 ohm above it at ss_hot.
     - minor
     - None needed: the exactly matched nominal holds the slicer's first
       stages at their trip points, which no real part does; any offset of
       0.1 mV rails them and moves the slicer's load on XIN. The 300 ohm limit
       holds either way.
     - The offset sweep in the design notes (drawn macro); rows rneg and
       rneg_mismatch.
   * - 9
     - A clean clone's CI took 486 CPU minutes and failed: two osc runs passed
       their 60-minute time-out. The osc deck ran 170 us, about 500 released
       cycles, and spent 2,700 to 3,300 time points a microsecond in every
       phase.
     - serious
     - The crystal is precharged so that QUAL rises as self-bias settles, the
       run stops 7.5 us after READY, and the clkbuf_16 load is its input
       capacitance. The count is kept whole. The new deck agrees with the old
       within 0.13% of duty, 0.2% of swing and 0.2% of current at tt and
       ss_cold, at less than half the CPU time. A dead amplifier now
       qualifies, and ``released`` still reads 0 because the swing does not
       grow.
     - The side-by-side runs and the dead-amplifier runs in the design notes
       (simulation time); CPU time of the clean-clone run.
   * - 10
     - abstol 1e-11, vntol 1e-5 and chgtol 1e-13 on the osc deck put a 1.81 V
       CLK_OUT pulse before READY in a dead-amplifier run at tt and moved the
       duty by 0.58% at ss_cold.
     - serious
     - The osc deck keeps the default tolerances.
     - The side-by-side runs in the design notes; ``released`` reads 0 on any
       CLK_OUT pulse before READY at every corner.
   * - 11
     - gsup of the whole extracted analog part read 9.878 uA/V at ss_cold and
       10.13 uA/V at ss, 1.62 V, 85 C with low resistance and capacitance.
     - serious
     - Shorter VBP wiring in the core with its lower gate buses joined inside
       the n-well, wide VDD plates under VBP in the core and the slicer, and
       VSS between the grounded bias nets and the nets that follow VDD. The
       whole part reads 6.99 to 8.17 uA/V at the corners and 6.81 to 8.35 uA/V
       at the crossings.
     - Row macro_gsup on the whole extracted analog part at every corner;
       ``benches/macro_crossings.toml`` by hand (design notes, drawn macro).
   * - 12
     - The macro's LEF gave no pin a direction or use, and PD, CLK_OUT and XIN
       were straps of 65 to 110 um, so a placer could not tell the pins from
       wiring.
     - minor
     - Every port carries its class and use, each pin of the LEF is a 2 um
       deep shape on the boundary, and every other metal shape is an
       obstruction.
     - signoff's lef check on the macro; the pin table of the README.
   * - 13
     - At ss_cold, 16 of 20 mismatch samples raised QUAL for about 0.67 us as
       the slicer's power-up blanking ended, with no swing at XIN, because the
       QUAL comparator's input still settles through its coupling capacitor.
     - minor
     - None yet: the qualifier clears its count when QUAL falls, so no row
       fails. The blanking must outlast the settling (about 2.5 us at cold),
       which needs a slicer redraw. It stands in ``signoff/pending``.
     - slicer_match at every corner with 20 samples (``qual_chatter_mv``);
       design notes, simulation time.
   * - 14
     - The ripple bench's period modulation at its 0.25 ns step cap is mostly
       numerical edge jitter: 0.438 ns at tt against 0.28 ns at a 0.1 ns cap.
     - minor
     - None: the row is judged on the larger figure, which overstates the
       modulation, so the limit is never met by the step's help.
     - ripple at every corner; the step comparison in the design notes
       (simulation time).
   * - 15
     - The datasheet's timer time-out (0.4 to 0.8 us) and "settled swing"
       (0.275 V) were false.
     - minor
     - Corrected; circuit unchanged.
     - edge_timer on the extracted timer, clean-clone run at e5df63a; the
       model's compression by hand (Rneg 240 ohm at 0.275 V).
