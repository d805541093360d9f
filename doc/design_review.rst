Design review
=============

The plan was reviewed before design work by readers who had only the specification and the
plan, and who worked concrete cases through it by hand. No simulation was run in the review. The
table keeps each finding with its failing case, its severity, the fix now in the design, and the
test or run that covers it. Where the covering part is not built yet, the part is named and the
case stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An sg13_hv NMOS follower for vring, body at vss, needs 2.39 V of gate at the slow and
       cold crossing. vring falls near 0.95 V and the tail cascodes leave saturation.
     - blocker
     - vring is held by an sg13_hv PMOS pass device pulled down by the replica amplifier, with
       cap_cmim on vring for the dominant pole.
     - vco bench at every corner (vring_v and tail_headroom_v beside the band frequencies). The
       run at the slow and cold crossing is not made yet and stands in the pending list.
   * - 2
     - PMOS symmetric loads at a 0.4 V swing sit below threshold, so the ring tops out near
       0.35 GHz. A larger swing saturates a DC-coupled pair.
     - blocker
     - 0.8 V swing with every base AC-coupled through cap_cmim onto an rppd bias near V_be.
       The base bias sits at V_be + 0.2 V, because at V_be + 0.04 V the tail node fell near
       0.1 V.
     - vco bench rows osc_low, osc_high and osc_overlap, and its swing_min_v and curve_ok,
       which show the low bands leaving the 0.8 V swing near the top of the window.
   * - 3
     - The DTC code had no consistent clock. Clocked by the divider it switches loads on the
       slope, and clocked by the DTC behind a divider-clocked path it fails hold at fast.
     - blocker
     - Accumulator, dtc_code, LMS and the offset loop all run on clk_dtc. The code for edge
       k + 1 is computed in cycle k and loaded by edge k.
     - dtc bench (code_step_ok, a code change after every edge), the alignment test of the
       logic, and the transistor loop's phase error. Flow hold slack comes with the flow.
   * - 4
     - The sampler decides at its own setup offset, so sign-sign LMS is blind to a gain error
       below twice that offset and the spur sits near -14 dBc.
     - blocker
     - An 8-bit trim delay in the sampler's clock, driven by an offset loop until "early"
       averages one half, before LMS correlates.
     - pfd bench (offset_ps, trim_step_ps), and the logic bench case with a 150 ps sampler
       offset in the model, which checks the gain within 1% of ideal. The model's spur row covers
       the rest.
   * - 5
     - A filter sized for a 2 MHz crossover gives a 3.2 MHz closed-loop bandwidth, so bw_high
       and peaking fail at the ends of the loop-gain range.
     - blocker
     - 100 uA, 8.5 kOhm, 75 pF and 4 pF, with the pump scale chosen per band from the
       measured K_vco/N.
     - model bench rows bw_low, bw_high and peaking, each channel at its lock point with the
       pump scale the logic chooses (still missed, see the pending list).
   * - 6
     - The spur budget ignored closed-loop peaking and the top channels, so three coherent
       shares reach about -29 dBc at 927.6 MHz.
     - blocker
     - Periodic error at the PFD held to 2.3 ps, with 1.4 ps for the fundamental of the DTC
       nonlinearity over the code range in use.
     - dtc bench (nl_fund_ps), and the model bench rows spur and spur_mismatch over every
       channel at 200 kHz spacing, including 927.6 MHz (still missed, see the pending list).
   * - 7
     - Noise of the shared tail reference moves all three cells together, about 19 ps rms
       against 12 ps.
     - major
     - Tail and vring references are low-pass filtered after their last mirror, corner at most
       100 kHz.
     - noise bench at slow, which comes with the noise budget.
   * - 8
     - At N = 29.0 the residue is zero and LMS integrates the static offset's sign to a rail.
       Calibration failure had no end state.
     - major
     - LMS updates only with a nonzero fraction and a residue outside a dead band, and after a
       time-out of 2560 reference cycles keeps its last good gain and sets lms_fail.
     - alignment test of the logic (dead band, zero fraction, time-out), and the logic bench
       cases at 928.0 MHz (gain held) and with a DTC that spans 0.8 of a period (lms_fail, gain
       kept off the rails).
   * - 9
     - On reset from lock, vring falls while vctrl holds up to 2.4 V, so the lv active-resistor
       gates exceed 1.65 V.
     - major
     - vctrl is discharged to vss through an sg13_hv NMOS whenever the ring is down, and
       precharged only after it is up.
     - reset bench and its row reset_gate_stress: a reset from lock on transistors, with vctrl
       at the pump ceiling, printing the largest gate-source voltage of the active resistors.
   * - 10
     - The modulus line from the TSPC cells (1.2 V CMOS) reaches the first CML cell with no
       converter, so the chain cannot divide.
     - major
     - CMOS-to-CML converter on the modulus line inside the divider.
     - divider bench and its row divider_ratios: every ratio from 24 to 29 counted at each
       corner, with the ratio changed on every cycle.

Cases on the logic
------------------

A second reading of the plan found three faults in the logic's sequences. Each rule below is
built into lindrel_ctrl, and the logic bench (bench logic, around the model) has a case for
each.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Rule for the design
     - Covered by
   * - 11
     - A count window of 128 reference cycles resolves 7,800 ppm. A loop whose band tops out
       2.8 MHz below the target reads 127 or 128 every window, so lock is declared and held
       while it slips cycles.
     - major
     - The count serves band search only. Lock is asserted after 128 consecutive reference
       cycles with the reference and DTC edges within 0.5 ns, and dropped on the first cycle
       outside.
     - logic bench case with the loop stuck 3,000 ppm off, which checks that lock drops and is
       not asserted again, and the alignment test's lock cases.
   * - 12
     - A channel write from 784 MHz to 915 MHz needs 262 MHz, more than one band spans, and no
       sequence repeats band search. A write in standby is lost because clk_ref is gated.
     - major
     - A channel write tri-states the pump, precharges vctrl and repeats band search and LMS.
       Writes are accepted in standby, and wake takes the retune path when the channel changed.
     - logic bench cases for a retune from 784 to 915 MHz and for a write in standby, and the
       alignment test's retune cases.
   * - 13
     - Standby switches off the divider while it still clocks the LMS, offset and accumulator
       registers, so runt edges can corrupt the stored gain, and the TSPC nodes float for 1 ms.
     - major
     - clk_dtc is stopped by a glitch-free gate before the tails go off, and the TSPC output is
       clamped to a static level. The gate reopens only after the divider is released and its
       edges are regular.
     - logic bench case for standby and wake (gate closed before the blocks go off, no gated
       edge while the divider is off, codes kept), and the alignment test's standby cases. The
       TSPC clamp and the standby bench on transistors are not built.

Findings on the revision
------------------------

After the first loop the plan was revised (fine tuning, the logic's rules and register table,
the two-run form, the event-driven model) and read once more by hand against the specification
and the measured figures. Five findings held, numbered after the cases on the logic.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Bands re-sized to 1350 to 2150 MHz at typ put the top band near 1900 MHz at slow on the
       schematic, with nothing left for the 0.45 to 0.8 that extraction takes, so the extracted
       top band at slow reads near 1580 MHz and osc_high fails.
     - blocker
     - The band legs are sized for 1189 to 2572 MHz at typ, with the fine-tune legs switched by
       the same band bits as the tail legs, and each band must reach half a step either side of
       its centre.
     - vco bench rows osc_low, osc_high and osc_overlap (full-swing points only) and the own rows
       vco_swing_min, vco_gain_spread and vco_band_reach, on the schematic. At slow the top band
       reaches 1990 MHz, 5% above 1900 MHz rather than 20%. The extracted layout and the run at
       the slow and cold crossing are not made.
   * - 15
     - Bisection keeps the highest band whose count does not exceed the target, so a channel can
       lie almost a whole step above that band's centre, beyond its reach at the slow and cold
       crossing. Band search on clk_ref saw a 64 MHz clk_dtc only as a beat.
     - blocker
     - The count runs on clk_dtc inside a window opened and closed from clk_ref. After the
       bisection the band above is counted too, and the band whose count lies nearer the target
       is kept, both compared over two windows.
     - logic bench cold starts at 779.4, 866.0, 928.0 and 864.2 MHz and at 0.94 of a step above
       band 3, and the alignment test's band search cases. The vco crossing run is not made.
   * - 16
     - A pump scale set per band lets the gain spread inside a band and the pump current's
       temperature drift into the loop gain, and bw_low fails at a channel locking at two
       thirds of the band's gain at -40 C.
     - major
     - The scale is chosen per channel from the fine-tune gain predicted at the lock point
       (Lindrel datasheet, section Pump scale), with the drift in the loop-gain budget.
     - the alignment test's scale-rule cases, and the model rows bw_low, bw_high and peaking,
       since the model runs the logic's rule.
   * - 17
     - A ten-cycle run started exactly in lock judges the sign of a correction at zero error,
       where the net charge of a cycle follows pump mismatch and the DTC residue, so a correct
       loop fails lock_correction in about half its cycles.
     - major
     - The run starts from the settling run's state where its judged window begins, six time
       constants past the step (residue, gain, trim, vctrl and the filter zero), with the
       reference 200 ps off the transistor divider's own settled edge.
       Each reference cycle's net filter charge, paired as the PFD pairs the edges, is judged
       against the settled zero-error charge, and the error must shrink over the ten cycles.
     - rows lock_typ_count, lock_typ_correction, lock_count and lock_correction, and the own row
       lock_step_decay (loop bench, ten-cycle run).
   * - 18
     - The settling run uses the model's own fitted tuning curve and divider, so agreement
       between the two cannot catch an error in the oscillator gain.
     - major
     - The model is compared with the ten-cycle transistor run on its 200 ps step too, and
       model_agreement is the larger of the two errors.
     - row model_agreement. The model's step response exists (model harness), but the loop bench
       does not run the comparison yet, so the row stands in the pending list.

Findings on the design after the loop closed at typ and slow
------------------------------------------------------------

The design was read again after the loop had closed at typ and slow, with short decks of the
ring's own (DC sweeps of one cell, the ring broken at one base for AC, a band step at fixed
vctrl) and one run of the logic around the model. The plan was revised from those findings and
read once more by hand. The findings below are those on the ring and on the cost of the
sign-off run. The others, on standby, wake, the pump's start and the supplies, come with the
standby bench and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The ring's differential loop gain passes 0 degrees at about 45 MHz with a gain of 10
       (fast, band 8, broken at one base), through the base coupling network. An AC-coupled
       inverting ring can run there as a multivibrator, a candidate cause of the ring whose
       outputs stay 0.5 V apart at fast.
     - blocker
     - The loop gain at any 0 degree crossing below the ring mode must stay under 0.5, or the
       crossing must go, for instance by a DC path from each output to the next base that keeps
       the low-frequency loop inverting.
     - own row ring_low_loop_gain (ring bench, every corner, bands 0, 3, 8 and 15 at both
       window ends).
   * - 20
     - The common-mode loop passes 0 degrees at 0.5 GHz with a gain of 3.5 to 4.3 (fast, bands
       8 and 15), through the shared tail, cascode and vring nodes.
     - major
     - The common-mode loop gain at any 0 degree crossing must stay under 0.5, for instance
       through separate tails or a common-mode load that does not follow the tail node.
     - own row ring_cm_loop_gain (ring bench, as above).
   * - 21
     - After a band step at typ, vbp, vring and vcasc settle with time constants of 54, 33 and
       18 ns. The vco bench read each point 5 to 8 ns after its operating point, so its figures
       and the tuning curves that the model and the loop bench use were 4 to 9% off.
     - major
     - The frequency must come within 0.1% of its final value 20 ns after a band step, and the
       tuning curves are read only after the band has settled, with no drift correction.
     - own row ring_settle_ns, and the vco bench and the characterisation's tuning run, which
       now settle each band at the window top in one continuing transient a band. The slow
       drift of the reference filters after a start from rest is not settled in either, and
       stands in the pending list (vco_settling).
   * - 31
     - The small-signal checks hold at the balanced point or after a step, so a ring can meet
       them and still keep a small-swing limit cycle (loop gain 4.9 to 6.9 at 5.9 to 7.3 GHz),
       and the histories tried were not the ones the product gives the ring.
     - major
     - The broken ring driven at its zero-phase frequency must return at least 1.1 times its
       input from 50 mV to 80% of full swing, and the ring must reach one mode within 0.5% from
       a start from rest, a bisection jump of band search, a precharge of vctrl from vss and a
       wake.
     - own rows ring_small_signal_growth and ring_history_spread_pct (ring bench), and
       ``make ring-sweep``, which runs the settle and history checks over every band and both
       window ends.
   * - 34
     - The sign-off run's CPU budget of 200 CPU-minutes did not add up. The loop bench alone
       was estimated at about 250 CPU-minutes for three corners, and reading the vco bench after
       a 60 ns settle would multiply its cost.
     - major
     - A CPU budget a bench, one continuing transient a band in the vco bench, and the full
       history sweep as a make target outside CI. The loop estimate came from ngspice's
       analysis times, which are wall-clock; the loop bench measures 83 CPU-minutes for three
       corners with the fast corner stopped at its band choice.
     - every bench prints its CPU seconds a run (cpu_s), ``make signoff`` tabulates them, and
       ``.ci/run`` prints CI's wall and CPU time.
   * - 41
     - At ff, 85 C band 0 ran at 1594 MHz; at ss, -40 C only small-swing modes ran. A PTAT
       ib_ring set the swing.
     - blocker
     - ib_ring flat, 70% V_be over rppd.
     - row osc_low_fast_hot; vco crossing runs.
   * - 42
     - At ss, -40 C band 8 ran at 4.0 GHz; the divider gave no edge, so band search ended in
       band_fail.
     - blocker
     - Open after three attempts; the divider's operating point is fragile.
     - row divider_reach_cold.
   * - 43
     - osc_en and div_en drive no block, and rst_n had no hold time for vbn's 26 us filter.
     - major
     - Standby current stands missed in pending, and rst_n is held 180 us.
     - datasheet Ports, Standby and wake, and the power_up bench (make power-up).
