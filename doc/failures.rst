Design failures
===============

Each failure met while the blocks were designed and the loop was closed, with its cause and fix.
Figures name the bench and corner that showed them. All come from schematic netlists.

Blocks
------

Bias core stuck with its cascodes off
   The first start-up circuit sensed the core through a plain mirror device. A state with the
   core's cascodes shut read as running, so the core stayed at zero current. The sense path now
   goes through a cascode gated like the mirror cascodes, and the bias bench starts from a
   supply ramp at every corner.

Lost pump charge on short PFD pulses
   With the reset delay of a single gate the up and dn pulses were about 470 ps wide. The
   level shifters of the pump, hv NMOS driven from 1.2 V, need about 0.8 ns at typ and 1.1 ns
   at slow before the delivered charge grows linearly with pulse width, so short pulses were
   lost and the gain near lock doubled at slow. A kit delay cell in the reset path gives 0.58 to
   1.12 ns pulses (pfd bench). The cost is a pump on-time of 5 to 7% of the cycle.

DTC plates left charged by the code switches
   A switched capacitor whose NMOS switch opened kept -40 to -130 mV on its floating plate,
   which moved the next edge by up to 2.7 ps depending on the code history and failed the
   code-step check. Every plate is now held at vss while the DTC input is low, and the slope
   node is reset by a latch as soon as the output trips, so the code can change at any time
   after the output edge.

DTC transfer bent by a slow threshold
   A small sense inverter on the slow ramp gave a nonlinearity fundamental of 4.6 ps at typ.
   A 16/16 um sense inverter and 1 um unit switches bring it to 1.15 ps (dtc bench, typ).

Divider operating point with self-heating
   With the kit's self-heating on, the divider's HBTs drove the operating point to NaN. Every
   npn13G2 of the divider carries selft=0, about 0.1 mW a device.

Fine tune late, steep and collapsing in the low bands
   The first ring had one 1 um by 1 um lv NMOS active resistor a cell with its gate on vctrl,
   the same in every band. It conducts at the output crossing only once vctrl passes the output
   common mode plus its threshold, about 1.8 V at typ, so the vco bench at typ read a flat tune
   below 1.75 V and 640 MHz/V near 2.1 V in band 8 (1698 to 1860 MHz from 1.53 to 2.13 V). In
   bands 0 to 5 it cancelled the latch before the pump ceiling, and the ring dropped into a
   small-swing mode (3.6 GHz and 0.21 V at typ, 5 GHz and 0.15 V at fast), where the band choice
   at fast then landed. The tune is now split in two. A device whose gate is a copy of vctrl
   raised by a PMOS follower covers the low half of the window, and its gate is clamped near
   vring + 0.45 V. A degenerated device on vctrl itself covers the high half. Both have legs
   switched with band1 to band3.

Fine-tune gain falling with the band
   With the two devices the same in every band, sweeps of the schematic at typ with the vco
   bench's stimulus were linear within a band, but the gain fell from about 250 MHz/V in band 0
   to 80 MHz/V in band 5 and 70 MHz/V in band 10 (69 MHz over the window against an 84 MHz band
   step), because the latch of a band with more tail current needs more conductance to move.
   Legs binary-weighted with all four band bits, 8, 4, 2 and 1 fifths of the base devices,
   overshot: band 10 left its full swing at 1.8 V (3.5 GHz, 0.48 V). Legs on band2 and band3
   alone left band 3 at 85 to 130 MHz/V and 7 MHz of overlap with band 4. The legs now follow
   band1 to band3 with caps near 20, 30 and 40 uS set by rppd degeneration.

Ring slowed by its fine-tune legs
   Legs built from long devices and long resistors (about 8 um2 of gate a cell) loaded each
   ring node with tens of fF, and band 15 fell to 2000 to 2200 MHz at typ, too low to keep 20%
   above 1900 MHz at slow. The leg devices are now 0.15 um wide and at most 1.5 um long, and
   the base tail leg has 15 units rather than 14.

Ring that never powered down
   After ring_en fell, vring rose to about 2.0 V within 30 ns at typ and slow (reset bench),
   because the pass device's gate floated with its amplifier unbiased, while vbp was pulled to
   vss, so the lv loads and latch saw about 2.0 V from gate to source. In reset a level-shifted
   copy of en now pulls the pass device's gate to avdd, vbp is tied to vring, and vring is
   pulled to vss within about 0.1 us, as fast as the pump empties vctrl. The filtered references
   stay charged in reset, so vring is back within a few reference cycles of ring_en.

vring reference pulled down in reset
   With vring low, the ring bases forward-bias their collectors and load vbase, so in a part run
   of the reset deck at typ the string top fell to 1.36 V in reset, and vring came back only to
   1.31 V, to recover over the 2.5 us of its reference filter. The vring reference now has its
   own copy of the V_be + 0.8 V string, held at 1.61 V in reset, and vring returns to 1.55 V
   within about 20 ns of ring_en.

Operating point of band 15 with self-heating
   The vco bench at typ stopped at band 15 at the window centre, where the transient's operating
   point did not converge (gmin and source stepping failed, with the string's diode HBT named).
   As in the divider, self-heating is now off in every HBT of the oscillator, whose largest
   dissipation is about 1.2 mW.

Swing of the top bands at fast (open)
   At fast the bands spread to 3.6 GHz, and in bands 13 to 15 the fine-tune legs take the swing
   down to 0.58 V at the pump ceiling (vco bench, fast). Dropping the band2 leg in bands 12 to
   15 raised it from 0.56 V, but not to the 0.6 V that the bench asks, and band 15 then lacks
   reach above its centre. The gain spread where channels lock is 2.26 there.

Operating points of the vco bench at fast (open at the cold crossing)
   Each point of the vco bench starts its transient from its own operating point. At fast, 14 of
   the 80 band and vctrl points found none by Newton, gmin or source stepping (an op-only sweep of
   the bench's points, fast). ngspice then falls back to a 10 us transient operating point, which
   left the 65 kHz filters of the tail and vring references 17 to 52 mV off their dc values, and
   two points of band 13 failed that too and voided the run (vco bench, fast). Nine of the ten
   points on an unsettled bias read 250 to 372 MHz high, and the segment of band 13 that ended at
   a failed point gave that run's fine-tune gain of 13379 MHz/V. At slow one point (band 6 at the
   pump ceiling) came the same way and read 209 MHz high. Whether Newton found the balanced point
   of the ring, with both outputs of every cell equal, depended on the state it started from. The
   start-up kick now holds 20 uA into one ring node at the operating point, which unbalances the
   first cell by 17 to 49 mV, every point starts from the netlist's own state after a reset, and
   the search goes straight to gmin stepping. Every point then converges at typ, slow and fast,
   and the bench withholds its figures when either filter starts more than 0.1 mV off. At the slow
   and cold crossing this is not enough: 9 of the first 36 points still stop or start from the
   fallback (vco bench, slow at -40 C), where the nodesets lie 0.13 V from the cold V_be.

Operating points at the slow and cold crossing (open)
   At the slow and cold crossing the bias sits 0.07 to 0.09 V above the typ hints on every V_be
   node (the string diode reads 0.846 V at band 8), while vbp and pgate lie 0.33 V and 0.28 V
   below them (operating point of the vco deck, slow at -40 C). Three sets of hints were tried on
   the bench's points, each solved through the transient's own operating point with the 10 us
   fallback cut short. Hints that follow the corner, with every V_be and gate drop rising 1 mV for
   each kelvin of cooling and the pmos gates following avdd, left 7 of the 34 points of bands 0 to
   6 without an operating point. In the vco bench itself they settled band 0 (1329.4 to
   1416.1 MHz), but band 1 at the window floor started 51 mV off. Adding hints on the ring bases,
   the ring tails and the buffer left 8 of 34. Hints set to the crossing's own operating point at
   band 8 still left 3 of the 16 points of bands 1 to 4. A gmin of 0.1 nS and the KLU solver did
   not help either. Every point that stopped named the replica HBT xrq or the string HBT xqd, and
   its node voltages were NaN. The band 8 point at the window centre converged with its hints
   written as expressions and failed with the same values given through parameters, so at this
   crossing the outcome follows the solver's path more than the hints. The slow lv MOS models
   drive it. With the corner-following hints, 6 of the 20 points of bands 1 to 4 found no
   operating point, 5 with the HBT models at typ, and only one fell back (none stopped) with the
   lv models at tt and every other model at the crossing. The lv devices around xrq (the replica
   loads and band switches) are the next place to look. The deck is unchanged.

Tuning points read before the ring settled
   The vco bench read each point 5 to 8 ns after its own operating point, while vcasc, vring and
   vbp still settled (18, 33 and 54 ns after a band step, typ), and read up to 9% off. Each band
   now runs one transient from its operating point at the window top, settles 32 ns there and
   steps down the window, because the raised copy of vctrl falls through its follower but rises
   only on its 2.5 uA source, about 10 mV/ns. The characterisation steps down the same way.

Reference filters displaced by the ring's start (open)
   A ring started from rest lifts vbn by 8 mV and the vring string by up to 70 mV, and their
   65 kHz filters take microseconds to return. From 50 ns to 1.45 us band 7 at the window centre
   fell by 6.1% and band 15 at the top by 8.5%, still falling, band 7 at the top left full swing
   near 100 ns and ran at 62 MHz, and band 8 settled 9% low once switches had held both filters at
   dc (bench netlist by hand, typ). The benches read within 60 ns of a start, above that state.

Small-swing modes after the product's histories (open)
   After the precharge and the wake the ring bench read band 15 at the pump ceiling at 0.28 V and
   6.1 GHz and 0.17 V and 7.6 GHz (typ), and ``make ring-sweep`` found such states after the wake
   from band 4 up (ring bench, 6fb89a9). Rerun with the bias nodes saved, vbp sat at 0.29 to
   0.45 V against 0.65 V running, so the loads overpower the tails and both outputs ride near
   vring, while vbn moved 20 mV. en low ties vbp to vring, and the replica loop's 2.4 pF pole
   brings it back over tens of ns, past the 25 to 30 ns reading (history deck, typ, 9c0d242).

Kick timing after the wake (not the cause)
   The ring bench kicks one ring node 1 ns after each en rise, before vring is back. With the kicks
   moved to 20 ns, the sweep's deck of band 8 at the window floor still ended the wake in the same
   small-swing mode (4583 against 4594 MHz, 0.28 V, typ, run by hand), so the kick's timing does
   not set the mode.

Ring redesign for one mode (taken with the second attempt)
   A redesign on a branch (ring-design, 3ae363f) hung each base on an rppd divider from the
   previous output (10.5 kohm over 110 kohm, 0.91 of the output), beside the 54 fF coupling, so
   the loop stays inverting to dc. The low crossing (9.5 at typ, 16.8 at fast, 17.0 at slow and
   -40 C) was gone at every corner (broken-ring AC deck, bands 0, 8 and 15). With the other
   changes below the bands moved, so it was not taken then; the second attempt, with the fine tune
   re-sized and the bias repairs below, is now the ring (sign-off run on cf0b069).

Common-mode loop through the cascode bias (open, taken with the second attempt)
   In the same redesign the common-mode loop read 22 at 0.71 GHz (fast, band 15), with vcasc
   moving 3.5 times the drive through the cascode gates and its 3 um diode at 50 uA. 2 pF on
   vcasc raised it to 64, and 5 pF with a 12 um diode at 200 uA removed the crossing. Crossings
   at 7 to 10 GHz stayed, up to 0.99 at fast, against 0.5 (broken-ring AC deck).

Replica loop slow after a band change (open, taken with the second attempt)
   With 2.4 pF on vbp a step from band 7 to 8 read 6.4% low 5 ns after the step and vbp settled
   over about 50 ns (band-step deck, typ). With 0.6 pF it read 0.5% low at 5 ns and vbp settled
   in about 8 ns, with no ringing at typ and fast. Band 7 to 8 then settled in 19.5, 17.9 and
   18.7 ns at typ, slow and fast, and in 27.7 ns at slow and -40 C.

Tail bias moved by the ring's own start (open)
   At start the tails' average level rises, and their gates' channel charge lifts vbn by about
   10 mV within 1 ns (typ), which the 9.6 pF, 260 kohm filter returns only over microseconds.
   Band 8 read 1813 MHz with vbn free and 1445 MHz with vbn held at its dc value (band-step deck,
   typ), so every tuning reading taken within microseconds of an operating point runs fast. 101 pF
   on vbn cut the lift to about 1 mV, but behind 26 kohm 33 of 80 points at typ had no operating
   point, and behind 260 kohm the remaining 3% decays over about 26 us.

Bands after the ring redesign (first attempt, not taken)
   On the redesign, with the tail legs grown by 13% and 9% to restore the range, the vco bench
   read bands of 985 to 2591 MHz at typ with band 0 tuning only 37 MHz, an overlap of -38.3 MHz,
   a gain spread of 2.80 and a reach of -29.5 MHz. At fast band 15 ran at 4.0 to 4.6 GHz below
   0.6 V (least swing 0.418 V), and at slow the bench stopped at its fine-tune gain run (vco
   bench on 3ae363f). The base fine-tune devices and band legs need sizing with the new tail.

Small-swing limit cycle after the ring redesign (open)
   The broken ring driven at its zero-phase frequency returned 2.97, 1.63, 0.86 and 0.57 times
   drives of 50, 100, 200 and 320 mV a side (slow and -40 C, band 8, window floor) and 2.60,
   1.52, 0.84 and 0.55 (fast, band 15, pump ceiling) on the redesign, where the present ring reads
   4.77, 2.82, 1.55 and 1.01 at the crossing, so both hold a small-swing cycle at 4 to 5 GHz
   (broken-ring transient deck).

Fine tune re-sized on the redesign (second attempt, taken)
   xra grew to 0.75 um, xrb to 0.595 um on 2.9 kohm, and the band legs to 0.25 to 0.8 of their
   former conductance, more on the vctrl side. At typ the bands then read 948.8 to 2579.0 MHz,
   overlap 36.9 MHz, reach 8.3 MHz (band 1), gain spread 1.62 and least swing 0.667 V, against
   -41.3 MHz, -24.6 MHz, 1.65 and 0.699 V before (vco bench, typ, branch ring-attempt2, a70d71c
   and 85a1116). At fast the least swing fell from 0.419 to 0.386 V, and bands from 5 up leave
   0.6 V, from 8 up before.

Base fine-tune devices grown alone (not taken)
   With xra and xrb 2.5 times wider, band 0 ran at 1.00 GHz at the window floor and jumped to
   2.89 GHz at 0.31 V at the top, and xra at 1.5 um with xrb at 0.42 um did the same (0.32 V).
   The fine tune shortens the period by shrinking the swing, and past two to three times its
   former conductance the outputs fall into the small-signal mode (vco bench netlist with sized
   devices, typ, bands 0 to 3). The base devices grew by 1.5 and 1.7 instead.

Raised-copy device grown more than the vctrl device (not taken)
   xra at 1.7 and xrb at 1.3 times their width, with legs at 0.4 to 0.7 of theirs, met the
   overlap (22.0 MHz) and the reach (7.3 MHz) at typ, but the gain spread read 2.27, with 282
   MHz/V at band 10's floor against 124 MHz/V at band 8's top (vco bench netlist, typ). The
   raised copy makes the steep low end, so xrb and the vctrl legs now grow more than xra.

Band legs trimmed further for fast (not taken)
   The band legs at 0.6 of their re-sized conductance, through longer resistors, lowered every
   band by about 35 MHz at typ, because the longer rppd loads the ring nodes even with its leg
   off, and raised fast's least swing in band 5 only from 0.592 to 0.595 V (vco bench netlist,
   typ bands 0 to 8, fast bands 4 and 5). The swing at fast follows the band's tail current.

Full swing at fast beyond the fine tune (open)
   On the first attempt the vco bench at fast kept 0.6 V only up to band 7 (0.419 V at band 15,
   4.60 GHz, 85a1116). With every fine-tune device taken out, band 15 still ran at 4564 MHz with
   0.488 V and band 7 at 2640 MHz with 0.679 V (fast models at -40 C on a 2.5 V supply), where
   typ holds 0.805 V at 2600 MHz. The band 15 tail alone runs 1.75 times its typ frequency there,
   so no fine-tune size keeps 0.6 V. Next: a lower top band, traded against osc_high at slow.

Ring bench break at 0 V on the redesign
   The ring bench drove x1's inputs at 0 V dc, which suited the former capacitive inputs, but
   the redesign hangs each base on a divider from its input, so x1 was off and no crossing came
   near one (0.39 at 119 MHz at most, typ, 85a1116), and the history run then stopped (time step
   too small in x1 xqp, band 0 floor). The break and the growth limiter now sit at the returned
   outputs' common level through a 1 F filter and a buffer on that branch (757bb8b), not yet in
   the product's bench.

Frequency after a precharge or a wake (open)
   Band 0 at the floor read 1005.4 MHz from rest, 1009.4 after the jump, 1233.6 after the
   precharge and 1251.0 after the wake, and band 15 at the top 2652.6, 2636.3, 2414.1 and
   2417.3 MHz, all at full swing (ring bench, typ, first attempt with the mended break); the
   re-sized fine tune reads the same pattern, 23.4% against 21.8%. The bias after en and vctrl
   return is the suspect, not the fine tune; not traced yet.

Buffer between the vbn filter and the tail gates (not taken)
   A pmos-input follower at 100 uA a side (vco bench netlist, typ, bands 8 and 15), holding the
   tail gates at the 101 pF filter node, found no operating point: gmin and source stepping
   ended in NaN at the string HBT xqd, and the transient from the later point stopped at 0.12 ns
   in the replica HBT xrq. Without it vbn rose 0.9 to 1.4 mV within 30 ns of either start. The
   vco bench compares vbn with ib_ring to 0.1 mV, and the buffer's offset read 1.3 mV, so that
   check must move to the filter node with any buffer.

Raised copy of vctrl slow after a precharge or a wake
   The follower that makes vraised turns off while vctrl climbs back from vss, so vraised rose
   only on its 2.5 uA source, about 12 mV/ns. At the readings it stood at 1.20 and 1.28 V
   against 1.84 V from rest, and band 15 at the top read 2337 and 2341 MHz against 2592 MHz
   (ring_history deck with the bias nodes recorded, typ, b23a0d0). The source, follower, clamp
   and drain diode now run at sixteen times their size and current, and vraised returns within
   1 mV of its rest value by each reading (0f41e5b).

Replica loop driven to vss through standby
   With en low, vbp was tied to vring and the amplifier, reading the collapsed replica, pulled it
   to vss. After en rose, vbp climbed back at 35 uA into about 1.1 pF, and only once vring was up
   (10 ns in band 0, 18 ns in band 15), so band 0 read vbp 0.837 V against 0.919 V and 24% fast
   (same deck, typ). en low now opens the amplifier's output and shorts its inputs, and the hold
   clears when the replica output returns within about 45 mV of V_be. The spread fell from 22.7%
   to 1.82% at typ and from 15.8% to 3.41% at slow (ring_history bench, 47e550d).

Replica hold kept by a latch (not taken)
   A cross-coupled latch for the hold had a second dc state with the amplifier open and vbp
   floating, and the latch deck's operating point settled in it, with the window floor at 1.077 V
   against 1.357 V and its dc sweep stopped at xqd (ring_history bench, typ). The hold now rests
   on its node's charge, and a 50 nA leak from vbn leaves one dc state.

Faster replica amplifier and vring restart (not taken)
   The amplifier at twice its currents read band 0 within 1% but overshot vbp by 70 mV in band 15,
   which read 2260 MHz after the precharge (13.7%), and a 2 or 4 kohm zero on xcb did not damp it.
   The regulator's tail at twice its current restarted vring faster but moved it by 60 to 80 mV and
   band 15 from 2592 to 2158 MHz. Opening only the output left vbp falling 0.3 V with vring through
   the load gates, and shorting only the inputs read 5.5% (trace decks, typ).

Faster vring restart during the replica hold (not taken)
   A 70 uA pull-down on pgate while the hold is set brought vring back sooner and band 15 at slow
   within 1.1% after the precharge, but vring's faster rise lifted vbp through the load gates to
   1.05 to 1.12 V in band 0, which then read 879 and 867 MHz against 948 MHz (trace decks, typ and
   slow, on 47e550d).

Histories read before the bias settles (open)
   Read 100 ns after the precharge and the wake, both histories come within 0.13% of the jump and
   within 0.25% from 44 ns after en rises (trace deck, typ, 47e550d). The rest reading comes 20 ns
   after the operating point, with vcasc still 8 mV above its final level (about 10 ns through 5 pF
   and the cascode gates), and stands 0.5 to 0.7% apart. Band 0's replica loop settles with about
   10 ns, and band 15 waits 18 ns for vring, whose pass device gives 4.9 mA against 3.9 mA drawn.

Replica hold over a long standby (open)
   The history bench holds en low for 15 ns. Over a standby of microseconds the opened amplifier
   output drifts to a rail on its offset, and its 30 fF of drains would put up to about 50 mV on
   vbp at the release (estimate from the drain capacitance), while vbp itself loses charge only to
   leakage. No run with a long standby has been made.

Third ring attempt, tail headroom (not taken)
   A third redesign on branch ring-headroom (commits named below live only there) raised the
   ring's levels by 0.1 V, biased the cascode as a wide-swing pair and put 3 pF on each tail. It
   removed the low crossing at every corner and kept 0.6 V in every band at fast, but lost the
   overlap and reach at typ and slow, and the common-mode loop and the histories grew, so the
   second attempt with the bias repairs above stays the ring. Its notes follow.

Bases attenuated for tail headroom (not taken)
   Each base on a divider from the previous output, vring and vss that passed 0.3 of the swing
   (19 fF, 40 kohm) at V_be + 0.45 V left the ring at its balance in bands 0 and 15, and at 0.40
   and 0.45 the ring ran small-swing modes at 2.6 to 4.7 GHz with 0.0 to 0.49 V (transients from
   the operating point, typ). At 0.55 the swing stayed under 0.54 V. Latches of 10 and 12 um and
   60 to 120 fF on the outputs lowered the frequency but not the swing.

Full swing lent by the tail's capacitance
   With the cascode saturated and the ring's levels 0.1 V up, band 0 ran at 1889 to 2682 MHz and
   the least swing fell to 0.350 V (vco bench, typ, 56af0a5). The former cascode, in triode with
   30 mV across it, joined the mid node's capacitance to the tail. The former cell with an ideal
   0.69 mA tail ran at 2.24 GHz and 0.49 V with 0.3 pF on its tail, and at full swing below 1.5
   GHz with 1 or 2 pF (band 0, vctrl 1.3 V, typ). Each tail now carries its own cap_cmim.

One picofarad on the tail at fast (not taken)
   With 1 pF on each tail every vco row was met at typ and slow (osc_high 2365.2 and 1921.7 MHz,
   overlap 46.1 and 15.5 MHz), but at fast bands 13 to 15 jumped to small-swing modes at 3.0 to
   4.5 GHz and the least swing read 0.519 V (vco bench, de7c985). Band 15's top at fast read
   0.39, 0.54, 0.59 and 0.62 V with 1, 1.5, 2 and 3 pF, while slow fell from 1937 to 1755 MHz
   (transients, 20 ns), so the tail took 3 pF and more current.

Band 0 below the vco bench's reading span
   With 3 pF on each tail and every leg 9% up, band 0 ran at 704 to 776 MHz at typ and the
   bench counted two of its points as stopped, because its 2.5 ns reading span holds fewer than
   two periods there, and bands 1 and 2 missed their overlap by 0.9 MHz (vco bench, typ,
   083ad78). The base leg now has 20 units and each band step 31 uA, which puts band 0 at 970 MHz
   at typ and 900 MHz at slow (f3084a5).

Fine tune after the tail capacitors (open)
   The fine tune was not re-sized for the new ring. Bands 0 to 2 tune about as far as their step,
   so the overlap reads 12.6 MHz at typ and -7.8 MHz at slow (band 1 tops at 1006.7 MHz, band 2
   starts at 1014.5 MHz) and the reach -1.6 and -8.3 MHz. At fast bands 7 to 13 rise by about
   300 MHz between the second and third points and flatten above at full swing, so the gain spread
   reads 2.35 and the reach -125.1 MHz (vco bench, f3084a5). Next: flatter legs at fast.

Base fine tune widened on the tail capacitors (not taken)
   xra at 1 um and xrb at 0.8 um met every vco row at typ and slow (overlap 61.1 and 24.5 MHz,
   reach 24.7 and 7.2 MHz, gain spread 1.17 and 1.20, osc_high 2485.8 and 2037.2 MHz), but at fast
   band 4 jumped from 1806 to 2830 MHz within its window, the least swing fell to 0.501 V and the
   gain spread rose to 10.5 (vco bench, a0a0d18), against 0.614 V and 2.35 before. The next fine
   tune must widen bands 0 to 3 alone, through a leg that only their codes switch on.

Common-mode loop through the tail capacitors (open)
   With the tails held by 3 pF the pair's common mode sees the same gain as its difference above
   1 GHz, and the common-mode loop read 2.26 at 8.2 GHz (ring bench, typ, band 15 floor, 0e1252b),
   against 0.75 at 10.9 GHz with 1 pF and less current (de7c985). At fast it read 9.25 at 230 MHz,
   1.34 with 1.5 pF and 0.09 with 0.3 pF (0e1252b), but 1.5 pF leaves band 15's top at 0.56 V, and
   50 ohm in series with the capacitor 0.47 V. Next: a common-mode load that does not follow it.

On-side base-collector of the ring HBTs (open)
   The tails' lowest level now reads 0.41 to 0.52 V, with mid at 0.21 to 0.25 V and at least
   0.20 V across xc (transients at typ, slow and fast, bands 0, 8 and 15), but the on-side
   base-collector reaches 0.39 to 0.61 V forward, against 0.53 V on the former ring (band 0,
   vctrl 1.3 V, typ). At the dc balance the tail sits at 0.22 V over a 0.16 V mid (typ, band
   8). At slow and -40 C band 15's top ran at 3333 MHz with 0.579 V (crossing not on the bench).

Histories on the third ring attempt (open)
   From rest, after the jump, after the precharge and after the wake band 0 at the floor read
   980.9, 959.9, 1454.7 and 1508.0 MHz and band 15 at the top 2336.9, 2334.1, 3534.5 and 3533.1
   MHz, the last at 0.593 V (ring_history bench, typ, 2ab9507), and slow spread 38.1% with band 0
   unsettled after 25 ns (139834c). The former ring read 23%. At fast band 0's history stopped at
   68.1 ns with a time step too small in the replica HBT xrq (139834c). Not traced yet.

Reset deck stopping at the release of vctrl_dis
   The standalone reset deck stopped with a time step too small at the instant vctrl_dis was
   released (78.125 ns, typ), naming the replica HBT. Moving the edge by 0.5 ns moved the stop
   with it, and slower edges, gear integration, a looser reltol and self-heating on the replica
   did not help. The deck limited the step to 10 ps, and with the ring running every step took
   that limit, so the time points lay on a 10 ps grid that met the edge exactly. The last step
   before the edge was then of rounding size, and Newton failed on the saturated replica HBT at
   that step and at every shorter one. The circuit was not at fault: a breakpoint at 70 ns, off
   the grid, passed, and so did the release moved 3 ps off the grid and the 10 ps limit changed
   to 9.7 ps (part runs of the deck to 80 ns, typ). The deck now limits the step to 17 ps, which
   puts its grid half a picosecond off every edge, and it runs through at typ, slow and fast.

Reset deck cost at the 17 ps step
   The 17 ps limit takes half as many points again as a 25 ps limit at typ and slow, so the deck
   now limits the step to 25 ps and still runs through at every corner. At fast ngspice rejects
   about 17,700 of the 25 ps steps, and there the run costs 11% more CPU than with 17 ps
   (side-by-side runs of both limits at fast on a78a46a). The largest gate voltage moved by at
   most 0.24 mV, and every phase by at most 1.7 mV.

vctrl left high while the ring collapsed in reset
   In the first full run of the reset deck the reset came with vctrl at 1.40 V and read 1.45 V
   from the gate of an active resistor on vctrl to the ring outputs 3.4 ns later (reset deck,
   typ). The tails empty vring within nanoseconds once the pass device is shut, while the pump's
   discharge switch, an hv device on a vcore gate, takes a few hundred nanoseconds to empty the
   filter, so the outputs fall under a gate that is still at vctrl. From the pump ceiling the
   same path would put over 2 V on that gate. ring_bias now has its own pull-down on vctrl, an
   sg13_hv NMOS driven to avdd from the enable's level shifter, which empties the 4 pF on vctrl
   within a few nanoseconds of ring_en falling and holds it near vss against the integrating
   capacitor. The reset from 2.43 V then reads no more than the window just before it (1.610 V,
   reset deck, typ).

Pump short of the ceiling in the reset deck
   In the same run the pump was held on for 20 reference cycles after 10 cycles of precharge, and
   vctrl reached only 1.40 V (reset deck, typ). The precharge had lifted the integrating
   capacitor to 0.26 V, and vctrl leads that node only by the pump current times the zero
   resistor. The integrating capacitor now starts at the pump ceiling, as when a reset from the
   top of the window is released at once. With 10 cycles of pumping vctrl then peaked at 1.91 V
   just after pump_en and fell back (reset deck, fast). A run of the pump and filter alone at
   fast showed why: the pump's up source gate (vbp) was still at 1.97 V, near avdd, 150 ns after
   pump_en, so no up current flowed yet. The pump now stays on for 24 cycles, and vctrl reaches
   2.43 V at typ and 2.32 V at slow (reset deck). Fast has not been run with it.

Ring resting at its balanced point at fast (open)
   In band 15 at fast the ring did not start after ring_en, and p1 moved only 49 mV peak to peak
   before the release of vctrl_dis (reset deck, fast), so the gate voltages came from a ring that
   never swung. A kick of 200 uA for 100 ps into one ring node 30 ns after each rise of ring_en,
   as in the vco bench, raised that to 0.30 V peak to peak, still well short of the 0.8 V design
   swing. Whether the ring with vctrl at vss runs in a small-swing mode there, as band 0 did in
   the ten-cycle run at fast, has not been examined.

Reset bench without an operating point at fast
   The first reset bench borrowed the loop bench's operating-point hints, which did not converge
   at fast. It is now a plain deck with the bias block, oscillator, pump and filter as
   transistors and the control lines driven through kit inverters.

Divider edges that depend on the ratio history
   With the ratio changed on every cycle, the interval between output edges deviated from N
   input periods by up to 55 ps at typ and 101 ps at slow while every count was right (divider
   bench). Tracing each edge back through the chain put 65 ps of it in the AC-coupled converter
   that clocks the first TSPC cell. The output is now retimed by a kit flip-flop clocked from
   the second CML cell through a DC-coupled converter, and the spread is 0.22 ps at typ, 0.35 ps
   at slow and 0.19 ps at fast.

Divider missing p0 at slow
   At slow the modulus returning through the TSPC cells and the CMOS-to-CML converter reached
   the second cell 270 ps after its track phase opened, so the first cell never swallowed a
   pulse and every ratio with p0 = 1 came out one short (divider bench, slow). Both hv gates
   of the converter are now driven by 2u/1u inverters, and every ratio counts at all three
   corners.

Bias start-up ramps stopped by the integrator
   The bias bench ramps avdd from zero in 10 ns, 1 us and 100 us. With trap integration the
   time step collapsed in the core's npn13G2 as the core turned on, and ngspice stopped with
   "timestep too small" at slow and fast (bias bench), although the core does start. With
   Gear integration it still stopped at fast, 85 C and 2.375 V. The ramps now run with Gear
   integration and a step of a two-hundredth of the ramp, between 0.2 ns and 0.1 us.

Reference squarer too sensitive to vcore
   The squarer's delay moved by 935 ps/V with vcore at slow (ref_buffer bench, row
   ref_delay_push, limit 750 ps/V), against 665 at typ and 475 at fast. Its 1/2 um devices
   drove the clock buffer with little current near the trip point, and the sine drove about
   12 uA through the 52 kOhm bias resistor into the replica, which moved the replica's trip
   point with the supply. The squarer is now four times wider (4/8 um at 0.5 um) and 1 pF of
   cap_cmim holds the replica node, which brings the push at slow to 670 ps/V for about 4 uA
   more current (ref_buffer bench, slow).

Bias current, LO swing and squarer push at the crossings (open)
   Run at the corner crossings, the bias outputs read 35.9 uA at slow and -40 C and 67.1 uA
   at fast, 85 C and 2.375 V (bias bench), outside the 40 to 60 uA of rows
   bias_current_low and bias_current_high. The delta-V_be core current is PTAT and follows the
   rppd corner. At slow and -40 C the LO swing follows it down to 0.39987 V against 0.4 V
   (lo_buffer bench). At the same crossing the squarer's push rises to 875 ps/V against
   750 ps/V (ref_buffer bench), because the higher thresholds leave it less current near its
   trip point. No mend has been tried yet, and the three cases stand in the pending list.

Band 0 above the lowest channel at fast and 85 C
   With the bias block in the vco bench, band 0's floor read 1593.9 MHz at ff, 85 C and 2.625 V,
   and at slow and -40 C every band ran a small-swing mode (band 0 at 2416 to 2781 MHz, at most
   0.27 V). The ring's swing target, vring less V_be, is ib_ring times its string's rppd, and the
   PTAT ib_ring (36 to 67 uA over the crossings) set it near 0.61 V there and 1.0 V here, past the
   replica loop's range. ib_ring is now 30% PTAT and 70% V_be over rppd, 48.2 to 59.8 uA at every
   crossing, and band 0 reads 1310.4 and 1470.7 MHz at full swing there (vco bench, df29bf1).

V_be over rppd through a feedback loop (not taken)
   The first V_be branch forced its HBT's V_be across the resistor through a follower in a loop.
   With the cascode HBT's base on the loop's own mirror node it latched with the mirror fully on,
   and with the base on pg the bias bench's start-up ramps still stopped (time step too small) at
   one to four of the twelve crossings, with 0, 0.6 or 2 pF on the loop. An open stack, an nmos
   diode on an HBT diode with a follower at the same current density, starts at every crossing.

ib_ring that falls with temperature (not taken)
   ib_ring of seven eighths V_be over rppd fell 0.09%/K, 43.8 uA at slow, where bands 1 and 2
   overlapped by 14.6 MHz against 15 MHz, and with a quarter PTAT (46.9 uA at slow) by 15.9 MHz
   (vco bench, slow). The rppd corners spread the current 1.2:1, so band 0 at slow and -40 C
   (about 48 uA at least) and bias_current_high at fast (60 uA) leave no room for a slope. ib_ring
   is now flat within 2%, and slow reads 22.8 MHz.

Operating points of the vco bench with the bias block (open at two crossings)
   With the bias block in the bench, bands at fast and 85 C found no operating point (node
   voltages NaN, trouble at the core's xq1) with typ hints on every bias node, with none, and with
   the kit's self-heating; the loop bench's whole-loop point failed at xq1 at fast too. Self-heating
   is off in the bias HBTs and the bench hints only pg (avdd - 0.9 V) and the core's V_be, and every
   band converges at typ, slow, fast and fast at 85 C. At typ and slow at 85 C and 2.625 V bands
   still fail with other base hints (0.64 to 0.75 V), itl1, gmin and source steps, KLU or 10 Gohm.

Band 15 at the cold crossings (open)
   At -40 C band 15 has no full-swing point but at fast (least swing 0.21 to 0.46 V at the other
   five, vco bench, df29bf1). In short decks at band 15's floor, a stronger V_be share (ib_ring 58
   to 71 uA at -40 C) brought five of six crossings to full swing, but band 0 at fast read 2005 MHz
   with the replica at its rail, and a cascoded pbias copy, which keeps the swing off avdd, left all
   six at 0.22 to 0.59 V. Band 15 wants about 63 uA at slow, -40 C and 2.375 V and band 0 at fast at
   most about 62 uA, 1.2:1 apart by the rppd corners, so this stays with the ring's swing at fast.

Divider reach at the slow and cold crossing (open)
   At ss, -40 C and 2.375 V band 8 runs at 3998 MHz at the precharge level, because the ring's
   swing falls as the band current rises. On its PTAT 36.0 uA the divider counts 27 up to 1.9 GHz,
   miscounts from 2.2 GHz and gives no edge at 4.2 GHz, so band search counts 0, keeps bands 8, 12,
   14 and 15 and ends in band_fail (divider_reach_cold, d7b49b0). On 48 uA the CML cells toggle to
   4.6 GHz, and the retiming clock's level shifter and the d2s stop first, their lv gates near 0.55 V.

Divider reach, first attempt: flat ib_div
   ib_div made like ib_ring, 30% PTAT and 70% V_be over rppd, reads 48.2 uA at the crossing. The
   divider then counts 27 at 2.5 GHz but still gives no edge at 3.0 GHz (reach deck with an ideal
   48 uA), because the retiming clock ckr never rises above 0.56 V. Taken back, since it moves no row.

Divider reach, second attempt: forced d2s replica and resistive level shift
   The d2s replica took 25 uA from ib in place of its self-biased lv stack, and the retiming level
   shifter's second V_be became an rppd divider with a speed-up capacitor. ck3 and ckr then ran
   clean to 4.6 GHz at 48 uA, but at 4.0 GHz cell 1 never divided by 3 and the count read 26,
   because the modulus from cell 2 came about half an input period late.

Divider reach, third attempt: faster modulus latches
   Modulus latches at 187.5 uA (15 fingers, 6.07 um loads) counted 27 at 4.0 and 4.3 GHz, and with
   a 25 mV standing offset on cell 1's clock bias at 4.2 GHz on 48.2 uA (reach deck). That divider
   passed the divider bench at slow and fast (delay 1238 and 1009 ps against 1074 and 636), but at
   typ its transient stopped at 0.89 ns on a time step too small. With 13 fingers, on 36 uA at the
   crossing, or with a second offset at the d2s it found no operating point, so it is not taken
   until the divider's operating point is robust.

Divider operating point (open)
   The divider alone finds no operating point in the reach deck at tt and ss at -40 C and 2.625 V,
   and in an op-only copy of the deck at ss, -40 C at both supplies, on an ideal ib_div (e6cf174).
   With cells 3 and 4 taken out the op-only deck finds one at all four crossings tried. A 25 mV
   offset at the d2s, which rests ck3 off mid-rail, lost it at all four, and rshunt=1e12 still
   failed at two (one with the offset). The TSPC cells have no defined dc state, so holding them at
   rest comes next.

Ten-cycle error at slow and fast with the flat ib_ring (open)
   With the flat ib_ring the ten-cycle run's error after ten cycles over the step read 0.28 at typ,
   5.48 at slow and 3.50 at fast (loop bench, slow on 495b7e2, typ and fast on df29bf1), against
   1.73, 1.59 and 0.57 before, and the transistor ring ran +0.97% (slow) and -0.82% (fast) off the
   settling run's curve, against 0.15% and -0.24%. Every lock row is met at each corner. The cause
   is not traced.

DTC steps from one mismatch draw a capacitor
   Mismatch samples 2 and 4 read DTC steps of -2.8 and -6.9 ps from code 127 to 128, against 5.4
   ps at typ and a mean step of 3.9 ps, and sample 4 read -29.4 dBc at 927.8 MHz (model bench, typ
   samples, signoff sim on d3af0ed). With only that step set to the typ value, the model on sample
   4's parameters reads -41.2 dBc there. The kit's cap_cmim draws one area mismatch for each
   instance, scaled by the unit's own area, and ignores m, whereas its MOS models divide by the
   square root of m. Each binary capacitor of the DTC is one instance with m = 1 to 128, so the
   step at code 128 moves by about 4.8 ps rms in the schematic, where 255 separate units would
   move it by about 0.5 ps. Each binary load is now an array of separate unit instances, built
   up by doubling in small subcircuits of circuits/dtc.spice, so that every unit takes its own
   draw. Without mismatch the DTC reads the same (range 1001.75 ps, lsb 3.928 ps and INL 7.61 ps,
   dtc bench, typ), and 300 ns of the typ settling deck took 6656 steps against 6662 with edges
   within 2 ps, at the same cost. The samples then read -23.3, -19.0, -41.0 and -37.9 dBc against
   -19.3, -6.6, -40.3 and -29.4 dBc before (model bench, typ samples 1 to 4, clean-clone run on
   bf76bd2).

Divider bench at a coarser step
   Held to 0.06 of an input cycle in place of 0.02, the divider bench found 21 output edges in
   place of 25, checked 16 cycles and printed ratio_errors = 999 (divider bench, typ, trial deck).
   At 0.04 it found every edge and read no ratio error at typ and slow with 18% fewer points at
   typ, in 140.7 s against 169.7 s at typ and 137.8 s against 153.5 s at slow, side by side, and
   the output delay within 1 ps. The bench now holds its step to 0.04 of an input cycle.

Reset deck at a longer step (not taken)
   With its step limit at 50 and 100 ps in place of 25 ps, the reset deck accepted 25,010 and
   22,501 points against 35,106, but rejected 7,046 and 7,491 against 94, as the ring's own
   truncation error then sets the step, and took 158,308 and 151,967 iterations against 154,288.
   vgs_max_v read 1.60981 and 1.60995 V against 1.60987 V and the swing at p1 moved by up to 13
   mV (reset bench, typ, trial decks), so the deck keeps 25 ps.

Reset deck on KLU (not taken)
   On KLU the reset deck took the same 35,200 points with 8% less CPU at typ and slow, side by
   side (278.9 s against 301.8 s and 249.9 s against 271.0 s), and read the same vgs_max_v at typ
   within 0.01 mV. At slow it read 1.63961 V against 1.64176 V, where the largest stress is the
   fast transient 3.3 ns after the reset, 8 mV under the limit (reset bench, slow). A solver that
   moves that reading 2 mV towards a pass was not taken, and the deck keeps the default solver.

Shorter reference-buffer run (not taken)
   The square reference's delay through the ref_buffer still rose by 2.7 ps in the last cycle of
   the 200 ns run, with a time constant of about 4.5 cycles from the coupling capacitor (ref_buffer
   bench, typ, cycle by cycle), so a shorter run would read a duty further from the settled one.
   The run keeps 200 ns at 20 ps steps and reads the push as the mean of its last four cycles:
   duty within 0.003%, push 511 against 515 ps/V at typ and 670 at slow, in 57.3 s against 95.6 s
   at typ and 60.7 s against 107.1 s at slow, side by side (ref_buffer bench).

Quadrature of the divide-by-2 at coarser steps (not taken)
   With 8 ps steps in place of 4 ps the div2 bench read its quadrature error within 0.004 degree
   at typ and slow, but 0.841 degree at fast against 0.0097, and 0.410 degree with 6 ps (div2
   bench, fast, trial decks), because at fast the latch edges are too short for the coarser
   steps. The div2 bench keeps 4 ps. The lo_buffer bench, whose outputs drive 100 fF, read within
   0.011 degree and 1.4 mV at 8 ps at every corner and crossing run, and takes 8 ps.

Loop integration
----------------

Operating point of the combined blocks
   The bias core, the oscillator and the divider each converge alone, but their union did not:
   Newton, gmin stepping, source stepping and the transient operating point all failed, with
   NaN in the self-heating HBTs. The loop script now computes the operating point of the bias
   core, the oscillator and the divider alone, each on ideal stimuli, and gives their inner
   nodes as .nodeset hints. Hints for div2 and the LO buffers misled the solver, because their
   levels follow the oscillator's output, so those two get none.

Transistor loop too slow to settle
   One step of the whole loop on transistors costs about 32 ms of CPU with 4.2 Newton
   iterations a step (60 ns run at typ), so the 4 us settling run would take about three hours
   a corner. The loop bench uses the specification's two-run form instead: a settling run with
   a behavioural oscillator and divider fitted at the corner, and ten reference cycles on
   transistors.

Two Icarus simulations in one process
   The logic and the behavioural divider were first two d_cosim instances. Icarus runs one
   simulation a process, so the second failed and ngspice crashed. Both now sit in one
   wrapper under a single d_cosim instance.

Reset pulse at time zero
   The bench's preset start cleared the logic with a reset that began at time zero, where the
   flip-flops could miss the edge, so every output stayed unknown and the behavioural divider
   never fired. The pulse now runs from 1 to 2 ps.

Ratio 24 after reset
   The modulus register reset to p = 8, so the first cycle after a preset start divided by 24
   and turned a 1 ns phase step into 2.7 ns. p is now formed from a registered carry after the
   register, so it leaves reset at the preset ratio with the same edge timing. The alignment
   test and the d_cosim smoke test expect the new reset value.

Lost falling edge in the behavioural divider
   The model dropped its output at half the current ratio, so a cycle of 28 followed by one of
   27 never fell and lost the next rising edge. It now falls at a fixed count.

Breakpoints of the behavioural oscillator
   Every oscillator edge and its measurement ramp forced the simulator to a breakpoint, about 11
   steps an oscillator cycle. The oscillator now runs at half frequency with one event a period,
   frequency error is taken from the DTC edges, and the reference spur from the 64 MHz part of
   vctrl through the measured gain.

Floating pump enable in the settling run
   The driver list of the settling run skipped every code whose name began with p, which
   took pump_en with p3 to p0. The enable floated at 0.54 V, the pump hardly acted, and vctrl
   froze 1 ns away from lock. The list now names the skipped codes.

Settling run stopped too early
   The settling run lasted 3 us, which left the slow tail of the filter zero in the frequency
   error, and the slow corner read 6.86 ppm against 5 (loop bench, slow). The run now lasts six
   time constants of the slowest closed-loop pole past the step, computed from the measured
   oscillator gain, the pump scale and the filter values (474 ns at typ on the revised
   oscillator, so 2.97 us).

Pump driven before the step
   The PFD flip-flops left the operating point with up asserted, so vctrl was pumped to 2.17 V
   before the first reference edge and the loop recovered from 2.4 ns instead of the 1 ns step
   (loop bench, typ), and at slow the step shrank to 0.13 ns. The logic's pfd_en now holds the
   PFD in reset until 3 ns before the first reference edge, and the step is placed from the run's
   own first DTC edge.

Icarus cosimulation stuck at time zero
   With the fixed lindrel_ctrl ports the settling wrapper had 33 outputs, and ngspice never left
   time zero (settling run, typ). d_cosim with Icarus hangs on an output vector of more than 32
   bits, while 32 run. The settling wrapper now sends out only the 23 lines that reach a block.

Reference buffer missing its first edge
   The ref_buffer leaves the operating point with its output high while ref is low, so the first
   rising reference edge produced no ref_out edge and the PFD paired the next one with a DTC edge
   14.7 ns earlier (settling run, typ). The reference now starts high and falls half a period
   before its first rising edge.

Logic lines at the operating point
   Every d_cosim output reads low at the operating point and until the logic drives it 2 ns
   into the run, whatever the bridge's undefined level. Through the kit inverters that put
   vctrl_pre, vctrl_dis and pfd_en high, and vctrl rose 67 mV before the logic took over
   (settling run, typ). These three lines now pass kit buffers, so they start low. pump_en stays
   on an inverter because the pump's operating point does not converge in standby. The band,
   p and pump-scale lines still start at their highest codes for 2 ns, so the ten-cycle run's
   hints are taken at band 15 and p = 15: hints at the preset band gave an operating point that
   the run left within 5 ns with a time step too small in the bias core (ten-cycle probe, typ).
   From band 15 the ring starts near 2.6 GHz and needs about 70 ns to settle, so the probe runs
   six reference cycles. Cutting d_cosim's delay to 1 ps, with the 2 ns moved into the wrapper,
   held the codes from the start, but the Icarus shim then reported a time reversal at 659
   rejected steps of the settling run at typ, by up to 56 ps, and the run was void. The 2 ns
   delay was restored.

Reference buffer slower under load
   The reference buffer's delay was taken from a run loaded by one inverter (1.98 ns at typ),
   but the PFD and sampler load it to 2.40 ns, so the step came out 0.63 ns instead of 1 ns
   (settling run, typ). The probe that finds the first DTC edge now also measures the loaded
   delay, and the step reads 0.997 ns.

Settling run cost
   The settling run took 21 to 25 ms of CPU a step, 61,755 steps for 3 us at typ (22 to 26
   minutes, depending on the machine's load). The transient statistics of a 150 ns stretch of
   the settling run at typ were compared with each change, and the edge times with those of the
   unchanged run:

   .. list-table::
      :header-rows: 1

      * - Change
        - Steps (rejected)
        - ms a step
        - Edges against the unchanged run
        - Kept
      * - none
        - 3241 (1199)
        - 24.2
        -
        -
      * - reltol 3e-3
        - 2153 (670)
        - 25.9
        - up to 20 ps
        - no
      * - trtol 15, trtol 1, itl4 30
        - 3241 (1199)
        - 24.6 to 37.8 (machine load)
        - identical
        - no effect
      * - xtrtol 7
        - 1438 (324)
        - 45.6
        - up to 39 ps
        - no
      * - xtrtol 2
        - 2516 (861)
        - 23.7
        - up to 5.5 ps
        - no
      * - KLU
        - 3251 (1210)
        - 18.3 to 23.3
        - within 1.6 ps
        - no gain beyond the load spread
      * - oscillator at the reference rate, no divider
        - 3294 (1199)
        - 21.4
        -
        - no effect
      * - bridge edges of 100 ps
        - 3225 (1187)
        - 27.1
        -
        - no effect

   Device evaluation takes 89 % of the time: about 410 PSP transistors at about 10 us each, with
   3.7 Newton iterations an attempted step. ngspice forces trtol to 1 whenever an XSPICE device
   is present, so trtol has no effect, and 27 % of the attempted steps are rejected by the
   truncation test that this sets. The behavioural oscillator's breakpoints cost nothing
   measurable. No option cut the cost without moving the edges by more than the 3 ps rms that
   the phase error reads, so the run's length is what was cut: six closed-loop time constants
   past the step (2.97 us at typ) in place of a fixed 3 us, and no time before the step beyond
   the first DTC edge. On the revised oscillator the runs still took 30.3 minutes at typ, 26.7
   at slow and 39.7 at fast (27 to 29 ms a step, with three corner runs and other benches
   sharing the machine), and fast needs 3.70 us for its 612 ns time constant.

   The ten-cycle run took another 32 to 34 minutes after the settling run (clean-clone run on
   153862d). The settling run now pauses where its judged window begins (ngspice ``stop when``
   and ``resume``), writes its vectors, and goes on, and the ten-cycle run starts from that
   state while the window is simulated. A pause moved the settling run's steps by 0.25% and its
   edges by at most 1.1 ps (400 ns of the typ settling deck, with and without a pause at 200 ns).
   The loop bench then took 43.8 minutes at typ and 48.3 at slow, and the whole run 3057 s
   (clean-clone run on 34626f5), and 46.9, 52.1 and 3265 s with nothing else on the machine
   (clean-clone run on bf76bd2).

Oscillator transitions taken for the settling run's cost
   The plan put the settling run's 340 points a reference cycle down to analog breakpoints at the
   behavioural oscillator's 28 transitions. ngspice's d_osc schedules each as an event, which
   does not cut the analog step, and between busy spans every step is the 200 ps limit. A cycle
   took 90 steps at the reference edge and DTC ramp, 66 at the pump pulses, 38 at the logic lines,
   73 at the falling edges and 39 at the limit (300 ns of the typ settling deck on 5bd895f), so
   the oscillator and divider were left as they are (see settling_run_cost in the pending list).

Wall time taken for CPU time
   The loop bench's cost was read from ngspice's analysis times, 34.8 and 40.7 minutes for the
   settling runs at typ and slow (clean-clone run on bf76bd2), but ngspice reports them as
   wall-clock: 300 ns of the typ settling deck took 96.8 s of CPU in 291 s beside other runs. The
   bench now prints cpu_s, its own CPU time and that of its simulations: 2348 s at typ, 2475 s at
   slow and 171 s at fast, 83.2 minutes in all (signoff sim on c535516).

Where the settling run's steps go
   Over the first 300 ns of the typ settling deck (clean-clone run on 5cbfb92, 6680 steps, 2452
   rejected, 34471 iterations, 93.8 and 97.9 s of CPU in two runs) a cycle took 78 steps from the
   reference source's edge through the DTC ramp, 136 over the pump pulses and the code lines that
   follow clk_dtc by 2 ns, 81 over the falling edges and 52 elsewhere, most at the 200 ps limit. The
   falling edges are those of the ref_buffer, the DTC and the PFD's flip-flops and trim loads, all
   loop blocks. ref_out, whose path no change below touches, moved by up to 2.2 ps with the grid.

Settling deck without its kit drivers (not taken)
   The 22 kit drivers of the code and enable lines were replaced by bridges onto the lines, 19 of
   them inverting. gmin and source stepping and the transient operating point then failed, and
   the point converged with the pump's nodes as .nodeset. The same 300 ns took 6914 steps (2502
   rejected) and 35318 iterations, 96.3 s of CPU, because the bridges' ramps add steps, and moved
   clk_dtc edges by up to 4.9 ps.

Bias core as its output current (not taken)
   The bias core and its six diode loads were replaced by 50.78 uA into ib_cp, the core's output at
   the operating point. The same 300 ns took 6669 steps but 37648 iterations, 9% more, and 99.8 s
   of CPU beside an unchanged run's 97.9 s. clk_dtc edges moved by up to 4.2 ps and vctrl at the
   edges by 0.7 mV, so the core stays on transistors.

Step limit, tolerances and gear in the settling run (not taken)
   On the same 300 ns, a 1 ns step limit gave 6109 steps but only 4.4% fewer iterations, and moved
   clk_dtc edges by up to 2.5 ps. abstol 1e-10 and vntol 1e-5 cut the iterations by 0.4% and 2.5%,
   with edges within 1.0 and 1.3 ps, and second-order gear took 8963 steps and 44585 iterations.
   None repays a change to the deck.

Ten-cycle operating point prepared at a first pause
   A first pause four time constants in gave an operating point to guide the solve at the window,
   but at typ the guided solve failed and the point was solved again: 130, 5, 75, 73 and 4 s of
   state runs (wall, clean-clone run on 5cbfb92, 2518 s of CPU in all). The point is now solved
   once, at the pause, and at typ not again on the same models. The bench took 2224 s of CPU with a
   115 s state run, on a lighter machine (13.4 against 16.7 ms a settling step), loop bench at typ.
   At slow the unguided solve took 104 and 4 s (ten-cycle run alone from that run's slow folder).

Whole-loop operating point hinted from the settling deck (not taken)
   Hints for the DTC, ref_buffer, PFD and pump from the settling deck's operating point raised the
   typical solve of the ten-cycle state from 1505 to 4351 iterations and 214 s (state deck of the
   clean-clone run on 5cbfb92, typ), so those blocks still take none.

Ten-cycle run on the first probe
   A shortened ten-cycle run before the oscillator revision (typ, two cycles) started 200 ps
   from the settled offset as planned, counted 27 in both divider cycles, but its first
   comparison lowered vctrl by 13 mV where the error called for a raise, and the second cycle's
   down pulse took about twice the charge of its up pulse. The probe's DTC period was 2.3 %
   longer than the reference while the ring still settled from the band-15 operating point,
   so the error grew to 1.24 ns in two cycles. The pump-scale lines start at code 3 for the
   first 2 ns, which leaves the pump's bias nodes to settle during the probe, and this is the
   likely cause of the first cycle's sign. Both points stand in the pending list.

Frequency error read in the filter zero's tail
   The settling run on the revised oscillator stopped six closed-loop time constants past the
   step and judged the 64 reference cycles before that, so the window began near four time
   constants and still held the slow tail of the filter zero. It read 7.90 ppm at typ and
   17.5 ppm at slow against 5 ppm (loop bench, records of the runs on ae7bc40 and 5cd78e2). The
   run now lasts six time constants past the step plus the 64 judged cycles, so the window
   starts at six time constants.

Slow approach from the early side at slow
   With the window judged six time constants past the step, slow read 7.0 ppm (settling run,
   slow, in the clean-clone run on 9e881c9) and 5.9 ppm (loop bench, slow, signoff sim on
   0b63ac6), because its error had not yet reached the settled offset. After the step the error
   overshoots to about -200 ps and decays towards -20 ps by a factor of about 0.66 every 0.25 us,
   a time constant of about 0.6 us, where the bench had run for 428 ns a time constant. The
   bench took that from the nominal filter (8.5 kOhm, 75.2 pF), but res and cap at slow make it
   9.34 kOhm and 82.7 pF (the filter's admittance at the corner, fitted as the model's
   characterisation fits it), which moves the zero from 639 to 773 ns and the slowest
   closed-loop pole to 607 ns at the nominal pump current and 642 ns at 20% more. The bench now
   fits the filter at its corner and takes the larger of the two, so slow runs 4.88 us in place
   of 3.60, and reads 1.32 ppm, 3.58 ps rms and a static offset of 20.2 ps (loop bench, slow,
   signoff sim on 0bc0f03, read from its record by the bench's own functions, because the
   bench then reached its 120-minute limit in the ten-cycle part). The run costs about 17
   minutes more at slow.

Ten-cycle probe stopped by the ring's own hints
   In the clean-clone run on 9e881c9 the ten-cycle probe stopped with a time step too small
   4.7 ns in at typ, in a ring HBT, where the band lines leave their operating-point code of 15
   (loop bench, typ). The hints for the revised ring come from the ring alone at band 15 and do
   not agree with the whole loop there. The ring now takes no hint, and the ten-cycle part run
   again from that run's settled state went through its probe and its whole run at typ and at
   fast (make ten-cycle, typ and fast).

Divider operating point at slow
   The divider alone finds no operating point under the slow models: gmin stepping, source
   stepping and the transient operating point all fail on NaN in the self-heating HBTs, with a
   balanced input, with 0.2 V across it and at 27 C (hint deck, slow). Without its hints the
   whole loop's operating point fails the same way (ten-cycle probe, slow). Solved from its
   operating point under the typical models, given as .nodeset, the divider converges at the
   slow corner, so a block whose operating point fails alone is now retried that way.

Logic lines at their highest codes for 2 ns
   d_cosim sets each output to zero when it is created and sends the logic's first values
   only after its delay, so band, p, the DTC code, the trim and the pump scale reach every
   block at their highest codes through the kit inverters. The hints were first taken at band
   15 and p = 15, the state that the loop holds at time zero, and the judged cycles began after
   the ring had settled from it (1677 to 1679 MHz from 64 ns on, ten-cycle probe, typ). The
   delay was not moved into the wrapper, because that voided the settling run (see Logic lines
   at the operating point). An .ic line holds a node against its driver only in the operating
   point, so every code line is now given one at the level that the preset logic drives once
   the delay has passed. A small Icarus bench reads those levels from the compiled wrapper, and
   the block hints are taken at the preset band and p. The lines still pulse to their highest
   codes for the first 2 ns of the run, but the ring's bias, which settles over tens of
   nanoseconds, starts in its own band.

Transistor ring slower than the settling run's curve
   From the settled state at typ the transistor ring ran at 1677.8 MHz at vctrl 1.9525 V
   (ten-cycle probe, last 27 oscillator cycles before 88 ns), where the curve of the settling
   run gives 1736.4 MHz, so the DTC period was 3.47% long and the error grew from 200 ps to
   3.85 ns in ten cycles although every count was right and every charge opposed the error
   (ten-cycle run, typ, clean-clone run on a764518). The curve comes from 30 ns tuning runs of
   the ring alone on 60 fF, read from 10 ns on.

   Loading is not the cause. Band 6 at 1.951 V read 1756.3 MHz with div2, both lo_buffers, the
   divider and the DTC on its outputs and 1756.9 MHz on 60 fF, each over 16 cycles after 45 ns
   of a 60 ns run (loop_tune.sp at typ, run by hand on the header of that clean-clone run).
   Settling goes the other way: both runs rise from about 1730 MHz at 12 ns, so the settled ring
   lies above the curve. The same loaded deck started as the ten-cycle run starts (band lines
   at 15 for 2 ns, bias and divider set by .ic from their band-15 operating points, the ring
   without hints) fell from 1906 MHz at 12 ns to 1676.6 MHz at 87 to 96 ns, as the ten-cycle
   probe does, while held at band 6 from time zero it read 1749.4 MHz at 43 to 52 ns and
   1747.5 MHz at 70 to 80 ns. The start at band 15, with its 2 ns on those lines and the hints
   taken there (see Logic lines at their highest codes for 2 ns), sends the ten-cycle ring to
   the slower state, which the tuning runs never see.

   A curve from the loaded ring, read on one staircase of seven vctrl levels once the last two
   groups of 8 oscillator cycles of a level agree within 0.2% (60 ns on the first level, 20 ns
   on each later one; 50 and 15 ns with 0.1% left the 1.632 V level unread), was tried. It lies
   4.0% above the ten-cycle probe's ring at 1.9525 V, the loop settled at 1.901 V, where the
   ten-cycle ring ran 4.30% slow, and the error grew from 200 ps to 4531 ps (ratio 22.7, loop
   bench at typ on a branch with that curve). The tuning part took 13.0 minutes against 5.4, so
   the curve was not taken in. The start was the cause: with the code lines held at their
   preset levels in the operating point (see Logic lines at their highest codes for 2 ns) the
   ring no longer settles from band 15, and it runs above the curve (see Transistor ring faster
   than the settling run's curve).

Bias core held off its operating point at the preset band
   With the hints taken at the preset band and the bias core's given as .ic, the probe stopped
   8.6 ns in with a time step too small in the bias core's HBT xbias.xq1 (ten-cycle probe, typ).
   Given as .nodeset, the same hints ran at typ, but at slow the whole loop then found no
   operating point by gmin stepping, source stepping or the transient operating point, and
   neither did it with the .ic hints (ten-cycle probe, slow). With the divider's .ic lines,
   solved with its inputs at 2.2 V, the oscillator outputs also started at 2.2 V and fell to 1.38
   V within 5 ns of the start (typ). The whole loop's operating point is now solved once, in a
   run of two steps with the blocks' .ic hints, and every node of it is given as .nodeset to the
   probe and the run, which then start from the loop's own operating point. That run is made
   under the kit's typical models first and then at the corner from every node of its result, as
   the divider alone already was, because at slow the corner's own search failed. The probe's and
   the run's operating points then take about 4 s each where they took about 170 s (ten-cycle
   probe and run, typ).

Settled state overwritten by the ten-cycle run
   The loop bench ran its ten-cycle deck in the loop folder itself, where the logic wrapper
   writes its state after every DTC edge, so the settling run's last state was replaced by the
   ten-cycle run's. Started from that folder, make ten-cycle would have read residue 1205758 at
   231 ns in place of the settled 3198058 (loop folder of the clean-clone run on dab356b, typ).
   The ten-cycle run now has a folder of its own. The ten-cycle runs at typ recorded here take
   the settled state from that run's log, with vctrl and the zero node read from its settling
   record at the last DTC edge (1.9516 V and 1.9536 V).

State runs without their logic
   The two-step runs that solve the whole loop's operating point for the ten-cycle run had no
   compiled logic in their folders. ngspice printed that d_cosim could not open its vvp file and
   went on, and in one run of three it then waited for good on the simulator thread (operating
   point at the corner, typ, a shortened loop bench run). Every state run now compiles the logic
   into its own folder, and a log line saying that an input file could not be opened fails the
   run. The corner's state run took 7 s with its logic and 25 s without it, and the typical
   models' run 145 s either way (typ, the state decks of a loop bench run on d3af0ed).

Transistor ring faster than the settling run's curve (open)
   With the start in the preset band the ring runs above the settling run's curve, and its
   frequency over the first hundred nanoseconds depends on how the run starts. From an operating
   point held by the blocks' .ic hints it ran at 1750 to 1757 MHz from 16 to 46 ns and fell to
   1746.0 MHz at 88 to 94 ns. The DTC period at the probe's last edges was 0.58% short, and over
   the ten cycles the error went from 199 ps through zero to -199 ps and back to -141 ps (ratio
   0.71, ten-cycle run, typ, probe of six cycles, on f56dd97). From the loop's own operating
   point the ring ran at 1758 to 1760 MHz from 18 to 42 ns and 1756.1 MHz at 54 to 60 ns. The
   period at the probe's last edges was 1.22% short and the error ended at -673 ps (ratio 3.37,
   ten-cycle run, typ, probe of four cycles, on c37e2a0), and with a probe of six cycles 0.99%
   short and -512 ps (ratio 2.56, on 0c6e042 with the probe set to six cycles). Every count was
   right and every charge opposed the error in both runs. The curve, read 10 to 30 ns after each
   tuning point starts, gives 1736.6 MHz at the settled vctrl, below either. The ring is still
   settling when the judged cycles begin, because the loop's operating point is that of a ring at
   rest. The cause of its slow drift, about 0.1 MHz a nanosecond from 50 to 90 ns, has not been
   traced. At slow the ring runs 2.03% fast, and once the PFD caught the first reference edge
   the error went from 199 ps to -1974 ps (ratio 9.90, loop bench, slow, clean-clone run on
   34626f5). The ratio of 4.05 before came from the lost first edge, whose 1.5 pC pulled vctrl
   down and partly met the ring's offset.

First cycles at slow pumped the wrong way
   At slow the first two judged cycles took 1507 fC and 440 fC less than the settled charge
   while the DTC edge was 199 ps and 227 ps late, so vctrl fell and the error grew to 1.05 ns
   before the pump turned it (ten-cycle run, slow). With the code lines at their preset levels
   and the loop started from its own operating point, the first two cycles took 1506 fC and
   441 fC less again (ten-cycle run, slow, on 0c6e042). In the record vctrl fell from 1.582 V to
   1.218 V between 40 and 60 ns, a sink of about 1.9 pC over one reference period, so the PFD
   had missed the first reference edge and held dn from the DTC edge to the next reference edge
   (loop bench, slow, on 5ee12d9). The logic released the PFD 3 ns ahead of that edge, but
   d_cosim passes the release 2 ns late, and at slow the PFD's reset takes 0.73 ns from en to
   reset_n through its delay gate (the PFD alone with en stepped, slow), so the reference edge
   came 0.17 ns after the reset released, inside the flip-flops' recovery time. The logic now
   releases the PFD 6 ns ahead of the first reference edge, in the settling run too. The first
   cycle at slow then took 111 fC more than the settled charge at 199 ps late, and every cycle
   opposed the error (loop bench, slow, clean-clone run on 34626f5).

Ring stopping at fast (open)
   In band 0 at fast the ring starts near 10 GHz in a small-swing mode, runs at 1.42 to
   1.55 GHz from 40 to 70 ns while the pump raises vctrl from 1.73 V, and from about 75 ns its
   outputs stay latched 0.54 V apart while vctrl reaches 2.23 V. The divider gives one edge
   between 60 and 168 ns, and the bench stops with four paired edges (ten-cycle run, fast). The
   tuning runs at fast read 2207 MHz in bands 0 and 1 and 2134 MHz in band 3, which is no band
   plan, so the band choice itself lands on a ring outside its design range there. The probe
   already shows it (clk_dtc edges at 17.7, 21.4, 30.2, 36.7, 42.3 and 60.7 ns in the clean-clone
   run on a764518), and the run after it cost another 20 minutes on the CI's longest corner, so
   the bench now stops after the probe when its last two periods differ by more than 5% of a
   reference period (checked by make ten-cycle at fast; typ and slow probes differ by 0.04 and
   0.02 ns).

Model
-----

Divider edges that ignored the count
   In the first model build around lindrel_ctrl, the divider edges stayed evenly spaced while
   the ratio alternated, so the phase error at the PFD grew by the DTC code each cycle (model
   bench, typ, stand-in parameters). The oscillator toggled its count output inside a task that
   its timer process called, and under Verilator the divider saw the change only at the next
   reference edge. Every port that a timer process writes is now written in the process itself.

LMS and the offset loop never reset
   The clk_dtc registers keep their first value through reset, because their clock does not
   run then and Verilator starts every variable at zero, so rst_n reached them with no falling
   edge. The gain read 0 and the loop locked with no cancellation (model bench, typ). The model
   now runs with every register starting at ones, and the bench drives rst_n from 1 to 0.

Channels recorded during the retune
   The sweep waited only for lock after each channel write, and lock was still asserted from
   the previous channel, so 207 of 208 channels were recorded mid-retune (model bench, typ). The
   sweep now waits for the tracking state with lock.

Ripple read through the LMS dither
   With LMS and the offset loop running, a 10 kHz ripple on avdd appeared to add 5.3 ps peak to
   peak, where the loop's own suppression leaves well under 1 ps (model, typ, stand-in
   parameters). The disturbed run's sign-sign loops took another dither path than the clean
   run's, and the difference of the two records carried it. The ripple runs now hold the gain
   and the trim once the loop tracks, and read 0.68 ps at 10 kHz.

LMS near an integer ratio
   The first sweep around the merged logic gave -3.6 dBc at 864.2 MHz (model bench, typ,
   stand-in parameters). At channels whose fractional offset lies below the loop bandwidth
   (863.6 to 865.0 MHz) the loop follows the slow residue ramp and corrects the step of each
   wrap only afterwards, so the sampler's sign no longer followed the gain error. With the gain
   held 11% high at 864.2 MHz, the error lay above its settled median on 72% of the comparisons
   with a residue below 3/8 and on 29% of those above 5/8, against 0% and 100% at 868.3 MHz,
   and sign-sign LMS walked the gain to its rail. lindrel_ctrl now lets LMS learn once a wrap
   at fractions within 1/32 of an integer, and the sweep's worst channel reads -38.4 dBc.

Pump without a ceiling
   The model held the pump currents at their window-top values for any vctrl above the table, so a
   channel without lock drove vctrl far past the rails. At slow 44 of the 130 channels without
   lock ended at 77 to 186 V in band 13 and 85 at -94 to -230 V in band 14 (model alone with the
   earlier pump on the parameters of the slow run below). The up current of the pump falls from
   the window top (avdd - 0.25 V) to zero at avdd. At 0.2, 0.4, 0.6 and 0.8 of that span it keeps
   0.98, 0.92, 0.75 and 0.45 of its window-top value at scale 0 and 0.94, 0.81, 0.60 and 0.33 at
   scale 3 (cp bench, typ, signoff sim on 6692d74). The model now scales the up current above the
   table by 1 - x^2, with x the depth into that span, and the dn current alike over the same span
   above vss. These channels now end at 2.34 to 2.35 V and at 0.002 to 0.1 V, and the slow figures
   stay at 130 channels without lock and +2.7 dBc, because those channels lie in the gap between
   bands 13 and 14 (model bench, slow, signoff sim on c4f8906). At typ and in the mismatch samples
   every lock point lies inside the window, and their figures did not move (model bench, typ with
   five samples, signoff sim on d3af0ed and 1d45999).

LMS misled in mismatch samples with a fast loop (open)
   Mismatch samples 1 and 2 read -19.3 dBc at 926.8 MHz and -6.6 dBc at 865.0 MHz with every
   channel locked (model bench, typ samples, signoff sim on d3af0ed). Band search chose scale 3 on
   176 and 105 of the 208 channels and scale 2 on the rest, where typ uses scale 3 once, and the
   loop bandwidth read 3.0 to 5.3 MHz and 3.1 to 4.7 MHz, against 0.66 to 2.46 MHz at typ. The
   worst channels lie 2.0 to 2.8 MHz from an integer ratio, just outside the 1/32 of the reference
   (2 MHz) within which LMS learns once a wrap. There the loop follows the residue ramp, as
   described for the nominal loop above, and LMS settled at a gain of 1946 in sample 1 and 3305 in
   sample 2, against 2148 and 2300 on their neighbours. With the scale held at 0 through the
   control register, sample 1 reads -40.4 dBc at 926.8 MHz with a gain of 2144 and 2.9 MHz of
   bandwidth (model alone on the sample's parameters). The scale follows the band step, which
   mismatch shrinks in these samples while the fine-tune gain at the lock point grows (460 MHz/V
   in band 7 of sample 1 at 926.8 MHz, against 164 MHz/V in band 8 at typ on the same channel).
   The model follows the logic and its parameters here, so the figures stand. Holding the scale in
   the model was not taken, because it would replace the logic's own choice.

Logic
-----

Offset loop lagging LMS
   With a DTC short of a period, LMS raised the gain at a fifth of its rate in the alignment
   test (Icarus). The offset loop moved the trim one step in 64 edges, while each LMS step moved
   the median of the sampled error by about as much, so the threshold sat at 0.7 of the residue
   range and a third of the updates went the wrong way. The offset loop now tracks in 32-edge
   windows and doubles its step up to 4 while the moves go the same way.

A sampler stuck on one side read as converged
   With the sampler read in the opposite sense, the offset loop ran the trim to 0 and every
   sample read late, yet LMS flagged convergence, because with a constant sign its updates
   cancel by residue (logic bench, model at typ, stand-in parameters). A window now counts only
   when at least 1/16 and at most 15/16 of its samples read late, so such a run ends in
   lms_fail. A first bound of a quarter to three quarters timed out four retunes of the
   channel sweep (783.2, 914.6, 915.8 and 916.4 MHz), where the errors cluster so tightly near
   convergence that 42 to 48 of 256 samples read late with the gain within 1 of ideal.

LMS walking to its rail near an integer ratio
   At 863.6 to 865.0 MHz the residue sweeps slower than the loop follows it, the sampled error
   loses the sign of the gain error, and LMS walked the gain to 1024 (model bench, typ,
   stand-in parameters). Within 1/32 of an integer ratio LMS now updates only on the edge right
   after a residue wrap, before the loop answers the step, with a step that doubles while the
   sign holds. 864.2 MHz settles at 2366 against an ideal 2350 (logic bench, typ).

Band a count short of the nearer centre
   At 927.6 and 927.8 MHz band search kept band 5, whose centre lies 50 MHz from the target,
   because a single 128-cycle count could not tell it from band 6 at 40 MHz (logic bench,
   typ). The last two bands are now compared over two windows each.

Time-out beyond the sequencer's timer
   A time-out of 2560 cycles on the 11-bit state timer became 511 cycles, and every LMS state
   ended in lms_fail (logic bench, typ). The timer is 12 bits wide.

Preset release under Verilator
   The first preset pulsed rst_n by forcing the input port, and under Verilator the port stayed
   low after its release, so the logic held itself in reset (preset test, Verilator). The preset
   now pulses the two reset synchronisers' outputs instead.

No reset in the clk_dtc domain at the first start
   The first cold start of the logic bench began from a gain of 0, because the clk_dtc registers
   see no clock during reset and Verilator starts them at zero with no falling reset edge
   (logic bench, typ). The bench pulses both domains' reset synchronisers once at time zero.

PFD and charge pump
-------------------

PFD starting with up asserted
   In the loop bench's settling run at typ the PFD's flip-flops left the operating point with
   up asserted, so the pump drove vctrl to 2.17 V before the first reference edge and the 1 ns
   phase step became a 2.4 ns excursion. The PFD now has an enable (en) that holds both
   flip-flops in reset through the reset request gate, and the logic raises it with or after
   the pump enable. In the pfd bench up and dn stay below 2 uV while en is low and both inputs
   switch (pfd bench, typ).

Static phase offset at slow
   The settling run at slow settled with the DTC edge 601 ps ahead of the reference (typ
   40 ps). The pfd_cp bench at slow, scale x1.4 and vctrl at 1.76 V, showed a net up charge of
   52 fC a cycle at zero skew and a static offset of -430 ps. Three causes added up, traced
   in a copy of that deck with a meter in each pump branch:

   - The dn reference leg lifted its drain by a PMOS diode to copy the window centre. At slow
     and x1.4 this left the leg's PMOS cascode with 60 mV across it, in triode, so the dn
     current was 110 uA against 136 uA up, and 10% short at x1.17. The cp bench had checked
     the match at x0.93 alone, where it was 3%. The leg's drain now sits on vbnc.
   - The pump's level shifters raised their outputs through 0.4 um latch devices, so the pump
     switches stayed on for 2.15 to 2.24 ns on a 1.19 ns PFD pulse, and every current error
     acted over twice the PFD pulse. The latch devices are now 2 um wide behind 4 um limiters
     driven from the input, which starve the latch while the input pulls its node down. The
     switches now stay on 1.63 to 1.67 ns.
   - With the currents matched, 10 to 12 fC a cycle of net up charge remained at every corner
     and scale, a static offset near -150 ps at x0.7. After the switches open, each cascode
     keeps draining its own source node into vctrl, and the up node holds about 150 fF more
     than the dn node (96 fF added to it gave 6.9 fC more up charge at typ). A 250 fF
     cap_cmim on the dn cascode source evens the two tails.

   The pfd_cp bench at slow now reads -26.6 ps at x0.7 and -17.7 ps at x1.4.

Pump mismatch at the top of the window (open)
   The cp bench sweeps the up/dn match from 1.3 V to avdd - 0.25 V at every scale. Near the
   top the up cascode leaves saturation and the up current falls, so the mismatch reaches 7.1%
   at typ and 9.6% at slow at x1.4, against 6%, and 4.0% at fast. At slow and x1.4 the 2 um up
   switch drops 83 mV, and the 20 um cascode is out of saturation with 104 mV across it at the
   pump ceiling (2.125 V). The attempts, each read from the cp bench's operating point and its
   sweep at x0.7 and x1.4 (schematic, branch runs on 9b41025):

   - The up cascode and its two copies in the reference legs widened to 40 um and 60 um read
     7.3% and 6.5% at slow (5.1% and 4.2% at typ). The source device takes up most of the
     voltage that the cascode frees, and the switch keeps its drop.
   - With a 6 um switch and a 40 um cascode, the cascode gate resistor cut from 3 kOhm to
     about 1.8 kOhm and 1.0 kOhm read 4.4% at slow in both cases, against 4.3% with 3 kOhm,
     because the source device goes deeper into triode and its gate falls by as much.
   - The 6 um switch on its former 4 um driver met the row, but the pfd_cp bench at typ and
     x1.4 put the zero-charge skew near -127 ps, because the threefold gate slowed the switch
     edges.
   - The 6 um switch, the 40 um cascode and the last up driver doubled to 8 um and 4 um met the
     row at every corner (3.3%, 4.3% and 2.5% worst at typ, slow and fast), but on the loop's
     pulses the pfd_cp bench read a pump current at x0.7 of 63.1, 72.8 and 55.9 uA against
     76.3, 77.5 and 73.6 uA before, and a zero-charge skew at slow and x1.4 of -73.7 ps against
     -17.7 ps. An isolated 1 ns up pulse at fast delivered 8 fC against 65 fC before, because
     the pulse mostly recharges the larger floating up cascode source (0.62 V at the operating
     point).

   The last attempt was not taken into the pump. It trades the DC match at the ceiling for a
   loss of up to 24% of the loop gain at x0.7, where bw_low is already missed, and for a
   slower first pulse, and no loop run was made with it. The next attempt keeps the 2 um switch
   and lowers the up cascode's gate bias so that it stays saturated at the ceiling.

Sampler trim step at fast (open)
   The trim delay's step follows its slope driver and spreads 2.5:1 over the corners: 1.02 ps
   at fast, 1.58 ps at typ and 2.57 ps at slow (pfd bench). At fast the 255 steps span 259 ps,
   short of the +-150 ps that the sampler and static offset rows allow. The slope driver
   narrowed from 2.3 to 1.88 um, with the data copy moved from code 55 to 68 so that code 128
   still decides near zero skew, read 1.92, 3.11 and 1.23 ps a step and a sampler offset of 3.4,
   -3.4 and 5.4 ps at typ, slow and fast, with every other pfd row and the pfd_cp skew within
   0.4 ps (pfd and pfd_cp benches). With it the loop bench's settling deck at slow found no
   operating point (bias core HBT xbias.xq1, with .ic hints, .nodeset hints or none,
   clean-clone run on dab356b), while the same deck with the former pfd converged (loop bench,
   slow), so the narrower driver was not taken in. The settling deck's start at slow must hold
   before it is tried again.

Coarser step in the pfd bench's timing run (not taken)
   With the step limited to 10 ps in place of 5 ps, the first run stopped with a time step too
   small at the fourth edge (48.875 ns), where the points met the edge on their grid, as in the
   reset deck. With 20 ps the reset width moved by 2.3 ps and the window settling by 9.8 ps, and
   with 40 ps by 5.7 and 38 ps (pfd bench, typ, trial decks). The run keeps 5 ps, and only the
   two charge runs, which time no edge, take 20 ps.

Operating points by source stepping alone (not taken)
   At typ each operating point of the pfd and pfd_cp benches fails Newton and both gmin searches
   before source stepping finds it, about 2.6 s of CPU against 1.2 s with source stepping alone
   (pfd bench, typ, operating-point decks). With noopiter and gminsteps=0 every pfd row read as
   before at typ and slow, but at fast source stepping failed at the first operating point, which
   dynamic gmin stepping finds (pfd bench, fast). The decks keep the default search.

Trim delay read on the first edge (not taken)
   To end the pfd bench's first run at 36 ns in place of 52 ns, the trim delays were read on
   the first three edges. The first edge after the operating point came late: 345 ps at code 0
   against 226 ps on the third edge, and 489 ps at code 128 against 439 ps on the second (pfd
   bench, typ, trial decks). The run keeps its four edges with code 128 on the first two.

Operating points costing a third of the pfd bench
   At typ each of the pfd bench's 23 runs spent about 1660 iterations on its operating point,
   because Newton and both gmin searches failed before source stepping. The deck now hints every
   node with .nodeset from the typ solution, and the points take 9, 26 and 33 iterations at typ,
   fast and slow and lie within 3 mV of the unhinted ones. Every row's figure reads as before,
   and the bench took 123.2 s against 189.2 s at typ and 126.5 s against 139.4 s at slow, side by
   side (pfd bench).

Operating points costing a fifth of the pfd_cp bench
   The pfd_cp bench's six runs spent about 1930 iterations each on the operating point at typ,
   as in the pfd bench. Hinting every node from the typ solution, vctrl_pump included, left
   every run without an operating point, because that hint pulls against the .ic on vctrl. With the
   filter and vctrl_pump unhinted the points take 39, 89 and 61 iterations at typ, fast and slow,
   and the bench took 86.3 s against 112.8 s at typ and 90.8 s against 112.7 s at slow, side by
   side, with both offsets within 0.07 ps (pfd_cp bench).

Characterisation
----------------

Tuning curves drifting after a band change
   The first characterisation stepped vctrl through each band after 4 ns at the foot. The ring
   kept drifting for tens of nanoseconds after every band change, because its cascode bias is
   a large gate load on a 50 uA diode, and band 9 rose from 1730 to 1880 MHz at a fixed vctrl
   (charac bench, typ). Each band now starts with 6 ns at the foot and ends with a return to
   it, and the drift between the two is removed from every level.

Ring stopped in a low band
   With odd bands swept down the window, band 7 started at the top in the small-swing mode and
   stopped oscillating on the way down, because lowering vctrl does not restart a ring (charac
   bench, typ). Every band now climbs from the foot, with a current kick on one ring node at
   the start of the band.

Supply pushing read as zero
   The four pushing runs chose their rail by comparing the run's name in the deck's control
   block, and every comparison held, so all four ran at the same supplies and both pushing
   figures were zero (charac bench, typ). The runs are now numbered and each rail is computed
   from the number.

Pump pulses that never came
   The up and dn waveforms were built from ngspice's vector(), which counts up from zero rather
   than filling with zeros, so both inputs sat high from the start and no pulse reached the
   pump (charac bench, typ). The waveforms now start from zero times the vector.

Sampler runs in gmin stepping
   With the pump as the PFD's load, every bisection run of the sampler spent most of its time
   finding the operating point, and the PFD deck took 5 minutes (charac bench, typ). Starting
   from zero instead moved the sampler's decision by 75 ps, because the trim delay lines were
   still charging. The pump is replaced by its input gates, which is all that up and dn drive,
   and each run keeps its operating point.

Divider latency guessed at a low frequency
   The divider's output phase repeats every input period, so the launching edge was first named
   by a second run at 0.4 GHz. The latency there was 2090 ps against 1131 ps at 1736.6 MHz, and
   the guess was two periods out (charac bench, typ). Each output edge is now traced back
   through the retiming clock and both CML cells to its launching edge.

Divider operating point at slow
   At slow the divider's operating point failed in every form tried (Newton, gmin and source
   stepping), and it failed or converged depending on whether a rail was a plain or a
   piecewise-linear source (charac bench, slow). The divider deck now ramps its rails up from
   zero and starts with uic, and measures only edges after 20 ns.

Divider edge before it settled at slow
   At slow the nominal edge came first after the power-up ramp and had not settled, so it read
   1438 ps against 1355 ps at +25 mV and 1417 ps at -25 mV (charac bench, slow). The nominal
   rail now lasts two output cycles, and only edges after 34 ns are measured.

Pump gain from isolated pulses
   The pump currents were first taken as the slope of delivered charge against width for
   isolated up or dn pulses near the reset width. They read 212 uA up and 464 uA dn at scale 1
   (typ) and 1143 and 2199 uA at slow, two to twenty times the pump's 100 uA, because at 0.85 to
   1.19 ns the level shifters are still switching on and every extra picosecond adds switch-on
   time (charac bench, typ and slow). With these figures no channel locked (model bench, typ,
   characterisation bfd24fe). In the loop both pulses come at every comparison, so the PFD now drives the pump
   into the loop filter, and the currents are fitted to the net charge a cycle against skew.
   Scale 1 at the window centre now reads 104.9 uA up and 101.8 uA dn, and every channel locks
   (model bench, typ, characterisation a0f75b6).

Four pumps in one deck
   The first deck of that run held four PFDs, pumps and filters, one a scale, and its operating
   point failed in gmin and source stepping (the filled deck run by hand at fast). Each scale
   now runs alone in its own transient, as the pfd_cp bench drives its pump.

Weak early pump slope from the first comparison
   The pump sweep took one settling comparison and then one comparison a 40 ps skew step from
   -80 to +80 ps. At scale 0 the net charge rose 0.4 fC from -80 to -40 ps and 3.2 to 3.6 fC
   a step after that, so the early slope read 48 uA against a late slope of 85 uA (model
   bench, typ, characterisation a0f75b6). A copy of the deck held at -80 ps for eight cycles
   read 73.7 fC, then -0.28 fC, then -3.53 to -3.59 fC in every later cycle (scale 0, window
   floor, typ), so the first measured comparison was still settling, and the settled charges
   at -80 and 0 ps give an early slope of 82 uA. The dn cascode source node leaves the
   operating point at 0.82 V, sits at 0.43 V between pulses in steady pulsing, and was still
   11 mV high at that comparison, which is most of the missing 3.3 fC on its 250 fF balance
   capacitor. Each run now settles for two cycles on its own skew ramp before it measures,
   and the early and late slopes at scale 0 read 81 and 85 uA at the window floor (model
   bench, typ).

Zero-charge skew beyond the sweep
   Near the top of the window at slow the up cascode approaches the pump ceiling, the up
   current falls, and the zero-charge skew of scales 1 to 3 lay beyond the sweep's +80 ps, so
   the characterisation stopped (model bench, slow, clean-clone run on a764518). Mismatch
   samples 1 and 5 stopped the same way at scale 3, and samples 3 and 4 stopped at scale 0,
   where the net charge did not rise from -80 to -40 ps. A run now measures three skews. The
   first is centred on zero skew with a reach of 80 ps, and where it holds no sign change,
   the zero is extrapolated and a run of +-30 ps is centred there, up to three times and
   never beyond the 0.5 ns lock window. At slow the zeros at the window top read +58 to
   +180 ps, found with one or two runs (model bench, slow).

   In mismatch sample 3 at scale 0 and the window floor the zero lies at -80 ps, where the
   pump's own early slope has fallen. Copies of the deck held at -111 and -51 ps settle at
   -1.43 and 2.01 fC, 57 uA between them against about 89 uA nearer zero skew, and the search
   takes 58 uA at the zero (characterisation of sample 3 at typ), so this flattening is a
   property of the pump and stays in the model.

Ring stopped at fast in the tuning run
   At fast the single tuning run read band 2 at 1731 MHz at the window foot and at 2468 MHz on
   its return to the foot 16 ns later. Band 3 then started in a small-swing mode near 5.6 GHz
   and stopped, and the ring stayed stopped through bands 4 to 15, because the kick at the start
   of each band does not restart it. The script stopped on a level with no edges (model bench,
   fast, clean-clone run on a764518). Each level is now read as full swing, small swing (below
   0.6 V peak to peak on ring node ``p1``, the vco bench's figure) or stopped (fewer than two
   rising edges), and every level is recorded with its mode. A band's tuning curve keeps its
   longest stretch of full-swing levels, and a band with fewer than two is loaded into the model
   as a stopped ring. The drift correction is left out where the foot or its return is not at
   full swing, because the two readings then belong to different modes. Starting each band from
   its own operating point was tried and not kept. At fast bands 6 and 8 to 15 then started in
   small-swing modes of 2.1 to 6.2 GHz, and at typ band 15 read at most 2529 MHz against 2838 MHz
   in the single run, because the ring's bias was still settling, and the run cost 408 s of CPU
   (tuning deck run by hand at typ and fast).

Tuning run without an operating point in a mismatch sample
   In mismatch sample 2 the first operating point of the tuning deck failed in the bias core
   (self-heating HBT ``xbias.xq1`` named, transient operating point too), and the window floor
   was read from an empty vector (model bench, typ sample 2, clean-clone run on a764518). The
   deck now gives ``.nodeset`` hints for the bias core, the ring's bias block and its reference
   filters, from the typical operating point. The ring's own nodes and the nodes that follow the
   band take none. The floor's operating points of sample 2 then converge in 8 s, where the
   earlier deck spent 184 s before it failed, and at typ the window reads as before (1.36075 to
   2.25 V) (the deck's operating points run by hand at typ and typ sample 2).

Short tuning curves read with band 0's point count
   The first parameter file with a band kept to three full-swing levels was refused by the
   model's loader, which expected seven values for that band (model loader test, stand-in
   parameters with band 3 cut to three levels). The loader looked up a record's count through
   two index parses joined by an "or", which Verilator evaluated on both sides, so the second
   parse left the index at -1 and band 0's count was read for every band. Each parse is now
   its own test. Every band had seven points before, which hid it.

Tuning curves that follow the run's history (open)
   In mismatch sample 1 the tuning run read band 7 from 1763 to 2002 MHz, and its largest drift
   inside a band was 6.9%. The same deck started at band 6 read 1694 to 1903 MHz, and with every
   hold five times longer 1677 to 1957 MHz with 0.01% drift (bands 6 to 8 of the tuning deck
   alone, typ sample 1, on the sample's netlist and seed). The drift removed inside a band is
   linear, so each curve keeps the level that the slow bias has reached by that band. In the
   settled run bands 7 and 8 both read 1827 MHz at 1.85 V, so the small band step of sample 1 does
   not come from the drift alone. Sample 5 stopped at the tuning deck's transient operating point
   in the bias core (xbias.xq1) (model bench, typ sample 5, signoff sim on d3af0ed).

Pump deck operating point at fast (open)
   With the ring's second attempt the characterisation at fast passes its tuning run and stops at
   the pump deck's first operating point (vctrl 1.376 V, scale 0; trial sign-off run on cf0b069).
   The pfd_cp bench's node hints got that point through, but at vctrl 2.3 and 2.375 V the point
   still failed with or without the pump's own hints, rshunt, gmin steps or noopiter (decks by
   hand, fast), so the hints were not taken; the typ net charge moved 0.16 fC with them.

Characterisation cost (open)
   The characterisation took 953 s of CPU at typ and 1084 s at slow, against 480 s a corner,
   and at fast it stopped at the pump deck's operating point after 392 s (model bench, typ,
   slow and fast, signoff sim on 41ecfda with the three corners at once). At typ the tuning run
   took 354 s, the pump search 421 s in twelve runs, the PFD deck 61 s, the divider 62 s and
   the DTC 50 s. A pump run spends about 1.7 s reading the netlist, 3.5 s on its operating
   point and 6.5 s on each of its five reference cycles of about 410 steps. The tuning run
   spends about 12 ms on each of its 15 ps steps, and each operating point of the oscillator
   deck takes about 3.5 s in dynamic gmin stepping.

   Three changes were kept, and every key of the parameter file keeps its meaning:

   .. list-table::
      :header-rows: 1

      * - Change
        - Saved
        - Effect on the parameters (typ and slow)
      * - Pump scales 1 and 2 taken on the line between scales 0 and 3 at each vctrl level
        - 6 of 12 pump runs at typ, 8 of 15 at slow
        - within 0.5% of the searched currents at the window foot and centre, up to 2.2% low
          at the top at typ and 5.1% low at slow (up current of scale 1)
      * - Trim codes 0 and 255 bisected on their own side of code 128 in six rounds, at the
          same 6.25 ps resolution
        - 2 of 25 bisection runs
        - offset and trim step unchanged
      * - Records of DTC codes 0 and 255 taken from the runs that size the others
        - 2 of 258 runs
        - delays unchanged

   Run side by side on the typ netlist, the former and the present script took 1075 and 791 s of
   CPU. The pump search fell from 431 to 185 s, and the other decks moved within the spread that
   the machine's load gives between runs (wall-clock time of the unchanged tuning run 426 and
   414 s and of the unchanged divider 75 and 56 s, PFD 91 and 92 s, DTC 47 and 39 s). At fast
   both still stop at the pump deck's operating point, after 399 s of CPU for the former script
   and 393 s for the present one, run side by side on the fast netlist. The model bench took
   16.4 minutes at typ, 17.8 at slow and 7.5 at fast, where it stops, against 17.2, 20.1 and 6.7
   minutes on 41ecfda, each time with the three corners at once and with more load on the
   machine in the later runs (model bench, signoff sim on 74cfaf1).

   The model bench read the same figures at slow as on 41ecfda. At typ the spur moved from -38.9
   dBc at 783.8 MHz to -40.1 dBc at 904.0 MHz, ripple_avdd from 464.9 to 469.2 ps and the least
   bandwidth from 0.6564 to 0.6558 MHz (model bench, typ and slow, signoff sim on 74cfaf1). The
   model alone on the parameters of 41ecfda with scales 1 and 2 interpolated gave the same
   figures, so these moves follow the pump's inner scales.

   Four further changes were measured and not taken. Oscillator pushing from three runs, each
   rail's slope taken against a run with both rails 25 mV low, saved one 16 ns run of about 20
   s, but in mismatch sample 1 at typ the operating point of the run with avdd raised and vcore
   lowered failed in the bias core (xbias.xq1), so the four runs with one rail moved at a time
   stay (model bench, signoff sim with two samples at typ on dd860d5, and the oscillator deck of
   sample 1 run alone on 74cfaf1). The PFD's reset-width run at 10 ps steps in place of 5 ps
   took half the time, but the width read 0.29 ps longer at slow, and with it the slow model
   locked one more channel in the gap between bands 13 and 14 (129 against 130 without lock),
   which moved the slow spur figure from +2.6 to -35.3 dBc (model bench, slow, with the 10 ps
   run). The model alone on those parameters with the former width read 130 channels and +2.7
   dBc again. A 20 ps step in the tuning run cut its steps by 25% but its time by only 6%, and
   moved the frequencies by up to 0.23% (bands 7 and 8 run alone at typ). Writing only the
   vectors that are read did not change the tuning run's time.

   The script of d3af0ed took 377 s of CPU at typ and 406 s at slow on a lightly loaded machine
   (model bench, typ and slow, signoff sim with no mismatch samples and both corners at once),
   so its CPU time follows the machine's load by up to a factor of two. At typ the tuning run
   took 165 s, the pump search 108 s in six runs, the PFD deck 50 s, the divider 27 s and the
   DTC 22 s. Two changes that move no parameter were measured on a branch and are not yet in the
   script: the KLU solver on the tuning deck, which read every level and the pushing within 1e-7
   and took 167 s against 182 s at typ and 203 s against 232 s at slow, and pump runs that end
   0.2 ns after their last charge window in place of 3 ns, which left every charge unchanged.
   Together they saved 2% of the total at typ and 7% at slow (model bench, typ and slow, run
   side by side with the script of d3af0ed on a loaded machine). The pump, PFD, divider and DTC
   decks gained nothing on KLU.

   The budget is still missed under load. The tuning run is about 40% of the total, and a deck
   that chooses its levels during the transient moved the bands it shortened, or the bands after
   them, by more than 0.3% (see the next two notes).

Sparse levels above the channel plan (not taken)
   A tuning deck was built that pauses at the end of every band's foot (ngspice ``stop`` and
   ``resume``), reads the foot frequency from the record so far, and lays out the rest of the
   run again. A band whose foot lies more than 5% above 1856 MHz keeps only its foot, centre and
   top. At typ bands 10 to 15 were read that way, which cut the run from 25155 to 21412 steps.
   Bands 0 to 9 read within 0.003% of the unchanged run, but the sparse bands moved by up to
   1.33% (band 11 at the window centre), because their levels come earlier after the band
   change and the drift is not linear in time. At slow only band 15 lies that far above the
   plan, which would save about 2% of the run (tuning deck run by hand on the typ and slow
   netlists of d3af0ed).

Sparse levels below the channel plan (not taken)
   The same deck also read a band at three levels where its top, scaled from the previous
   band's range, lay more than 5% below 1558 MHz. A shorter band changes the bias history of the
   bands after it. At typ band 3 moved by up to 0.43% after band 2 was read sparsely, and at
   slow, with bands 1, 4 and 5 read sparsely, band 6 moved by up to 0.83%, band 12 by 1.19% and
   band 14 by 2.11% (tuning deck run by hand on the typ and slow netlists of d3af0ed).

Shorter tuning holds (not taken)
   In the records of the tuning run, the frequency over the first 1.6 ns of each 2.1 ns
   reading window differs from the whole window's by up to 0.38% at typ and 0.40% at slow, and
   over the first 1.3 ns by up to 0.52 and 0.61%. The readings are still moving inside a hold,
   so a shorter hold would move them by about as much (model bench, typ and slow, records of the
   tuning run on d3af0ed).

Shorter pushing runs (not taken)
   Read from windows ending at 10, 12, 14 and 16 ns of the same pushing records, the avdd
   pushing is -146, -119, -106 and -89 MHz/V at slow and -736, -744, -696 and -743 MHz/V at
   typ, so the runs cannot end earlier (model bench, typ and slow, pushing records on d3af0ed).
   The vcore pushing stays below 0.001 MHz/V in every window, because vcore reaches the ring
   only through the static band and enable logic of its bias block.

Longer time step in the pump runs (not taken)
   Between its pulses the pump run is held to its 40 ps step limit. At 100 ps a run took about
   10% less CPU, but its net charges moved by up to 1.4 fC (1.56 against 2.99 fC at zero skew,
   scale 0 at 1.3 V), so the early slope read 52 uA against 81 uA (pump deck run by hand on the
   typ netlist of 2bf8bdf). The limit stays at 40 ps.

Pump runs in one ngspice process (not taken)
   A pump deck that runs its next search point after alterparam and reset, in place of a new
   process, read the same three charges to 0.0001 fC as a run of its own (scale 3, 2.0 V), but
   the reset cost as much as reading the netlist afresh: 34.2 s for the two runs against 15.1
   and 17.7 s apart (pump deck run by hand on the typ netlist of 2bf8bdf, on a loaded machine).
   Each search point keeps its own process.

PFD operating point without gmin stepping (not taken)
   Each of the PFD deck's 24 runs finds its operating point by dynamic gmin stepping after
   Newton fails. Skipping gmin stepping took 46 s in place of 32 s, 400 Newton iterations still
   fell back to it at 39 s, and skipping Newton (noopiter) cut the iterations by 8.7% but not
   the CPU (34.2 against 33.4 s run after each other), all reading the same parameters (PFD deck
   run by hand on the typ netlist of 2bf8bdf). The deck keeps the default operating point.

Shorter sampler decision runs (not taken)
   Each bisection run of the PFD deck lasts 2.5 ns after its dtc edge. Near the decision the
   sampler output settled 0.99 ns after the later of the two edges at typ, against 0.74 ns away
   from it, and with 0.6 ns the deck read 1 at both ends of its bracket. A 1.2 ns run read the
   same parameters at typ, but leaves the slow corner's metastable decisions too little margin,
   so the runs keep 2.5 ns (PFD deck run by hand on the typ netlist of 2bf8bdf).

Gap between bands 13 and 14 at slow (open)
   The tuning run at slow reads band 13 at 1695 to 1786 MHz and band 14 at 1855 to 1979 MHz,
   and the channels from 902.0 MHz up fall between them. Run from the operating point with
   20 ns at the foot and 6 ns a level, band 13 reads 1820 to 1925 MHz and band 14, after it,
   1895 to 2026 MHz. Band 14 from its own operating point reads 1910 to 2041 MHz. Both feet
   were still rising by 3 to 6 MHz in the last 4 ns of the foot. The two bands therefore
   overlap by 15 to 30 MHz, and the gap lies in the tuning run's reading, where each band
   starts from the bias state that the band before it left (tuning deck run by hand on the
   slow netlist of d3af0ed). The tuning run is unchanged, so the model at slow still sees the
   gap.

Operating-point hints in the characterisation (not taken)
   The hints that cut the pfd and pfd_cp benches were tried on the characterisation's PFD and
   pump decks, whose operating points take 315 and 325 iterations at typ by dynamic gmin and
   source stepping. Hints of every node brought them to 4 and 10 iterations at the same point
   within 1 mV, but saved about 0.2 and 0.5 s of CPU a run, under 10 s a characterisation
   (charac decks run by hand on the typ netlist), so the decks keep the default search.

Tuning run on the default solver
   The tuning run is the largest share of the characterisation's cost (see Characterisation
   cost), and on KLU it took 202.6 s of CPU against 222.4 s at typ and 246.7 s against 276.7 s
   at slow, run side by side, with every level within 3e-7 and the avdd pushing within 1e-7
   (tuning deck run by hand on the typ and slow netlists). The deck now runs on KLU, and every
   parameter at typ reads within 1e-6 of before except the vcore pushing, which stays below 0.001
   MHz/V (charac bench, typ).

Sign-off run on two cores
   `.ci/run` on 3c552db, confined to two cores, took 7309 s and ended SIGNOFF FAIL. The Makefile
   starts 17 jobs, which shared the two cores, and every bench's time-out is wall-clock, so the
   dtc, logic and model benches and the vco bench at fast ran out of time (218.5 CPU-minutes in
   all, 180.8 in the benches that finished). The job count must follow the cores, and the bench
   runs must come under 200 CPU-minutes, before two cores can carry CI.

Figure split in the characterisation log
   In the clean-clone run on 95cb544 the model bench at fast stopped at its tuning run, because
   the log read "window_high_v" and " = 2.375" on two lines with a gmin-stepping note between them:
   ngspice's stdout was fully buffered into the log file and its notes on stderr were not. The
   scripts' ngspice runs now go through ``stdbuf -oL``, and the fast run reaches the pump deck
   again (signoff sim of the model bench at fast with the change).
