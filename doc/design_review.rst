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
     - osc gets 60 minutes a corner and is timed on the first cut.
     - CPU times in the design notes.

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
